f1_divider: phase-switching divider (selector + counter as transistors), design review F1
* The design review, F1, and the architecture, section "The phase-switching
* divider". Selector and counter as transistors, fed by ideal phases ph0..ph7:
* PULSE sources (50% duty, 200 ps edges, ph(i) lagging by i T/8), each through
* a kit clock buffer (sky130_fd_sc_hd__clkbuf_4) and a short RC wire (100 Ohm,
* 10 fF), so that the selector sees a real driver's edges and duty (design
* review R5). k, N and rstb come from PWL or DC sources through kit buffers
* (sky130_fd_sc_hd__buf_2) and the same wire. The drivers have their own
* supply. Three runs, each from reset (rstb low for 3 T while the phases run):
*   T = 1.25 ns (800 MHz), N = 8,  k = 7 1 2 3 4 5 6 0
*   T = 2.5 ns  (400 MHz), N = 8,  k = 7 1 2 3 4 5 6 0  (T/8 = 312 ps: the case
*       where one shared pointer re-clocks itself)
*   T = 2.5 ns  (400 MHz), N = 15, k = 7 1
* k changes during the run (PWL), on the fly, in the middle of the division
* cycle before the one it is for; each k value is held for ncy division cycles
* (1: the count needs one, and every reference cycle repeats the same pattern),
* which are all measured: every fdiv period (rising to rising) must be
* (N + k/8) T within T/16. A missing fdiv edge counts as an error.
* min_pulse_ps: the narrowest high or low pulse of clk_sw over the measured
* cycles (k advances in each; a glitch or runt would show here).
* Prints one comment line per case and the totals
*   count_errors = (periods off by more than T/16 or missing, all cases)
*   min_pulse_ps = (narrowest clk_sw pulse, all cases; 0 when not measured)
* Parts (design review R7): benches/run_deck.py runs the three runs side by side,
* one ngspice process each (part K = run K, set by .param part of part.spice, so
* that each process parses the netlist once), and joins their figures
* (count_errors summed, min_pulse_ps the least); part 0 runs the three in turn.
* Cost: about 212 ring periods (429 ns) of ~560 devices, where every phase edge
* is a breakpoint of the simulator (the time steps follow the edges, not the max
* step). As one process (Sparse 1.3, 2026-12-21, load 1-11): 744 (tt), 641 (ss),
* 913 (ff) CPU s. In parts with KLU (2026-12-21): 717, 578, 853 CPU s; 290 s (tt,
* load 6), 252 s (ss, load 8) and 387 s (ff, load 7) wall, set by part 2 (the
* 400 MHz run at N = 8, 80 periods). With three cycles a k (1.1 us) it took 23.5
* minutes at ss.
* Run: python3 benches/run_deck.py benches/f1_divider.sp --corner tt --out DIR
.include header.spice
.include cells.spice
* which run this process makes (written by benches/run_deck.py; 0 = all three)
.include part.spice
.csparam part={part}
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* drivers (design review R5): a kit cell and a short wire (about 100 um of
* metal 2: 100 Ohm, 10 fF at the far end)
.subckt drv_clk in out vdrv vss
xb in vss vss vdrv vdrv mid sky130_fd_sc_hd__clkbuf_4
rw mid out 100
cw out vss 10f
.ends drv_clk
.subckt drv_bit in out vdrv vss
xb in vss vss vdrv vdrv mid sky130_fd_sc_hd__buf_2
rw mid out 100
cw out vss 10f
.ends drv_bit

* the run's period and N: part 1 (and part 0's first run) 1.25 ns, N = 8; part 2
* 2.5 ns, N = 8; part 3 2.5 ns, N = 15
.param tp={part >= 2 ? 2.5n : 1.25n} tr=200p nn={part == 3 ? 15 : 8} ncy=1
* N's bits from nn (CMOS levels)
.param nb0={nn-2*floor(nn/2)} nb1={floor(nn/2)-2*floor(nn/4)} nb2={floor(nn/4)-2*floor(nn/8)}
.param nb3={floor(nn/8)-2*floor(nn/16)} nb4={floor(nn/16)-2*floor(nn/32)}

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
* ideal phases: ph(i) lags ph0 by i T/8, each through a clock buffer and a wire
xdp0 sp0 ph0 vdrv 0 drv_clk
vp0 sp0 0 pulse(0 {vdd} {tp+0*tp/8} {tr} {tr} {tp/2-tr} {tp})
xdp1 sp1 ph1 vdrv 0 drv_clk
vp1 sp1 0 pulse(0 {vdd} {tp+1*tp/8} {tr} {tr} {tp/2-tr} {tp})
xdp2 sp2 ph2 vdrv 0 drv_clk
vp2 sp2 0 pulse(0 {vdd} {tp+2*tp/8} {tr} {tr} {tp/2-tr} {tp})
xdp3 sp3 ph3 vdrv 0 drv_clk
vp3 sp3 0 pulse(0 {vdd} {tp+3*tp/8} {tr} {tr} {tp/2-tr} {tp})
xdp4 sp4 ph4 vdrv 0 drv_clk
vp4 sp4 0 pulse(0 {vdd} {tp+4*tp/8} {tr} {tr} {tp/2-tr} {tp})
xdp5 sp5 ph5 vdrv 0 drv_clk
vp5 sp5 0 pulse(0 {vdd} {tp+5*tp/8} {tr} {tr} {tp/2-tr} {tp})
xdp6 sp6 ph6 vdrv 0 drv_clk
vp6 sp6 0 pulse(0 {vdd} {tp+6*tp/8} {tr} {tr} {tp/2-tr} {tp})
xdp7 sp7 ph7 vdrv 0 drv_clk
vp7 sp7 0 pulse(0 {vdd} {tp+7*tp/8} {tr} {tr} {tp/2-tr} {tp})
* k steps through 7 1 2 3 4 5 6 0, ncy division cycles each, changing in the
* middle of the cycle before (the selector loads k at tc, at the cycle's end);
* the change times assume the first fdiv edge at about (N + 2.3) T (+-3 T is safe);
* 200 ps edges into the buffers
xdk0 sk0 k0 vdrv 0 drv_bit
vk0 sk0 0 pwl(0 {vdd*1})
+ {tp*(nn+2.3+ncy*(1*nn+0.875)-(nn+0.875)/2)} {vdd*1}
+ {tp*(nn+2.3+ncy*(1*nn+0.875)-(nn+0.875)/2)+200p} {vdd*1}
+ {tp*(nn+2.3+ncy*(2*nn+1)-(nn+0.125)/2)} {vdd*1}
+ {tp*(nn+2.3+ncy*(2*nn+1)-(nn+0.125)/2)+200p} {vdd*0}
+ {tp*(nn+2.3+ncy*(3*nn+1.25)-(nn+0.25)/2)} {vdd*0}
+ {tp*(nn+2.3+ncy*(3*nn+1.25)-(nn+0.25)/2)+200p} {vdd*1}
+ {tp*(nn+2.3+ncy*(4*nn+1.625)-(nn+0.375)/2)} {vdd*1}
+ {tp*(nn+2.3+ncy*(4*nn+1.625)-(nn+0.375)/2)+200p} {vdd*0}
+ {tp*(nn+2.3+ncy*(5*nn+2.125)-(nn+0.5)/2)} {vdd*0}
+ {tp*(nn+2.3+ncy*(5*nn+2.125)-(nn+0.5)/2)+200p} {vdd*1}
+ {tp*(nn+2.3+ncy*(6*nn+2.75)-(nn+0.625)/2)} {vdd*1}
+ {tp*(nn+2.3+ncy*(6*nn+2.75)-(nn+0.625)/2)+200p} {vdd*0}
+ {tp*(nn+2.3+ncy*(7*nn+3.5)-(nn+0.75)/2)} {vdd*0}
+ {tp*(nn+2.3+ncy*(7*nn+3.5)-(nn+0.75)/2)+200p} {vdd*0}
xdk1 sk1 k1 vdrv 0 drv_bit
vk1 sk1 0 pwl(0 {vdd*1})
+ {tp*(nn+2.3+ncy*(1*nn+0.875)-(nn+0.875)/2)} {vdd*1}
+ {tp*(nn+2.3+ncy*(1*nn+0.875)-(nn+0.875)/2)+200p} {vdd*0}
+ {tp*(nn+2.3+ncy*(2*nn+1)-(nn+0.125)/2)} {vdd*0}
+ {tp*(nn+2.3+ncy*(2*nn+1)-(nn+0.125)/2)+200p} {vdd*1}
+ {tp*(nn+2.3+ncy*(3*nn+1.25)-(nn+0.25)/2)} {vdd*1}
+ {tp*(nn+2.3+ncy*(3*nn+1.25)-(nn+0.25)/2)+200p} {vdd*1}
+ {tp*(nn+2.3+ncy*(4*nn+1.625)-(nn+0.375)/2)} {vdd*1}
+ {tp*(nn+2.3+ncy*(4*nn+1.625)-(nn+0.375)/2)+200p} {vdd*0}
+ {tp*(nn+2.3+ncy*(5*nn+2.125)-(nn+0.5)/2)} {vdd*0}
+ {tp*(nn+2.3+ncy*(5*nn+2.125)-(nn+0.5)/2)+200p} {vdd*0}
+ {tp*(nn+2.3+ncy*(6*nn+2.75)-(nn+0.625)/2)} {vdd*0}
+ {tp*(nn+2.3+ncy*(6*nn+2.75)-(nn+0.625)/2)+200p} {vdd*1}
+ {tp*(nn+2.3+ncy*(7*nn+3.5)-(nn+0.75)/2)} {vdd*1}
+ {tp*(nn+2.3+ncy*(7*nn+3.5)-(nn+0.75)/2)+200p} {vdd*0}
xdk2 sk2 k2 vdrv 0 drv_bit
vk2 sk2 0 pwl(0 {vdd*1})
+ {tp*(nn+2.3+ncy*(1*nn+0.875)-(nn+0.875)/2)} {vdd*1}
+ {tp*(nn+2.3+ncy*(1*nn+0.875)-(nn+0.875)/2)+200p} {vdd*0}
+ {tp*(nn+2.3+ncy*(2*nn+1)-(nn+0.125)/2)} {vdd*0}
+ {tp*(nn+2.3+ncy*(2*nn+1)-(nn+0.125)/2)+200p} {vdd*0}
+ {tp*(nn+2.3+ncy*(3*nn+1.25)-(nn+0.25)/2)} {vdd*0}
+ {tp*(nn+2.3+ncy*(3*nn+1.25)-(nn+0.25)/2)+200p} {vdd*0}
+ {tp*(nn+2.3+ncy*(4*nn+1.625)-(nn+0.375)/2)} {vdd*0}
+ {tp*(nn+2.3+ncy*(4*nn+1.625)-(nn+0.375)/2)+200p} {vdd*1}
+ {tp*(nn+2.3+ncy*(5*nn+2.125)-(nn+0.5)/2)} {vdd*1}
+ {tp*(nn+2.3+ncy*(5*nn+2.125)-(nn+0.5)/2)+200p} {vdd*1}
+ {tp*(nn+2.3+ncy*(6*nn+2.75)-(nn+0.625)/2)} {vdd*1}
+ {tp*(nn+2.3+ncy*(6*nn+2.75)-(nn+0.625)/2)+200p} {vdd*1}
+ {tp*(nn+2.3+ncy*(7*nn+3.5)-(nn+0.75)/2)} {vdd*1}
+ {tp*(nn+2.3+ncy*(7*nn+3.5)-(nn+0.75)/2)+200p} {vdd*0}
xdn0 sn0 n0 vdrv 0 drv_bit
vn0 sn0 0 {vdd*nb0}
xdn1 sn1 n1 vdrv 0 drv_bit
vn1 sn1 0 {vdd*nb1}
xdn2 sn2 n2 vdrv 0 drv_bit
vn2 sn2 0 {vdd*nb2}
xdn3 sn3 n3 vdrv 0 drv_bit
vn3 sn3 0 {vdd*nb3}
xdn4 sn4 n4 vdrv 0 drv_bit
vn4 sn4 0 {vdd*nb4}
xdr srst rstb vdrv 0 drv_bit
vrst srst 0 pwl(0 0 {3*tp} 0 {3*tp+200p} {vdd})

xsel vdd 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 k0 k1 k2 tc rstb clk_sw selector
xcnt vdd 0 clk_sw n0 n1 n2 n3 n4 rstb fdiv tc counter
* wire load on clk_sw and fdiv until drawn
cw1 clk_sw 0 10f
cw2 fdiv 0 10f
* KLU in place of Sparse 1.3: factor and solve take half as long (60 ns of the
* 400 MHz run at ff: 11% less analysis time, the same fdiv edges to 1e-14 s). Over
* the whole runs (2026-12-21): at tt every case's periods and narrowest pulse the
* same to the printed digit, and at ss; at ff the 800 MHz run's the same, the
* 400 MHz runs' periods within 0.004 T (9 ps, where T/16 is 156 ps) and pulses within
* 7 ps (round-off parts the step sequences); count_errors and min_pulse_ps the same
.options klu

.control
set num_threads=1
set nerr = 0
set minpw = 1e6
compose ks values 7 1 2 3 4 5 6 0
* division cycles a k value (sets .param ncy, which places the k changes)
let ncy = 1
* runs: period, N, number of k segments
compose tpl values 1.25e-9 2.5e-9 2.5e-9
compose nl values 8 8 15
compose sl values 8 8 2
* part 0: the three runs in turn (the netlist is parsed with the first's
* values); part K: run K alone, with its values already in the netlist
let i = 0
let iend = length(tpl)
if part gt 0
  let i = part - 1
  let iend = part
end
while i < iend
  let tpv = tpl[i]
  let nv = nl[i]
  let nseg = sl[i]
  if (part eq 0) and (i gt 0)
    alterparam tp = $&tpv
    alterparam nn = $&nv
    alterparam ncy = $&ncy
    reset
  end
  save fdiv clk_sw vdd
  * expected end: first fdiv edge + ncy cycles per segment, plus margin
  let tstop = nv + 5
  let m = 0
  while m < nseg
    let tstop = tstop + ncy*(nv + ks[m]/8)
    let m = m + 1
  end
  let tstop = tstop*tpv
  let tst = tpv/32
  tran $&tst $&tstop uic
  let vh = 0.5*v(vdd)[0]
  let nfr = ncy*nseg + 1
  let fr = vector(nfr)
  let j = 0
  while j < nfr
    let jj = j + 1
    let fx = -1
    meas tran fx when v(fdiv)=$&vh rise=$&jj
    let fr[j] = fx
    let j = j + 1
  end
  let m = 0
  while m < nseg
    let kv = ks[m]
    let pexp = (nv + kv/8)*tpv
    let cerr = 0
    let per = vector(ncy)
    let j = 0
    while j < ncy
      let a = ncy*m + j
      let per[j] = 0
      if fr[a] < 0
        let cerr = cerr + 1
      else
        if fr[a+1] < 0
          let cerr = cerr + 1
        else
          let per[j] = (fr[a+1] - fr[a])/tpv
          if abs(fr[a+1] - fr[a] - pexp) > tpv/16
            let cerr = cerr + 1
          end
        end
      end
      let j = j + 1
    end
    * narrowest clk_sw pulse over the segment's division cycles
    let cmin = 0
    let t0 = fr[ncy*m]
    if t0 > 0
      let cmin = 1
      let ncr = 2*ncy*nv
      let tprev = -1
      meas tran tprev when v(clk_sw)=$&vh cross=1 td=$&t0
      let jc = 2
      while jc <= ncr + 1
        let tcr = -1
        meas tran tcr when v(clk_sw)=$&vh cross=$&jc td=$&t0
        if tcr < 0
          let cmin = 0
          let jc = ncr + 2
        else
          if tprev < 0
            let cmin = 0
          else
            if tcr - tprev < cmin
              let cmin = tcr - tprev
            end
          end
          let tprev = tcr
        end
        let jc = jc + 1
      end
    end
    let cminps = cmin*1e12
    let pexpt = pexp/tpv
    echo "* case T=$&tpv N=$&nv k=$&kv: periods/T = $&per (expected $&pexpt); count_errors = $&cerr, min_pulse_ps = $&cminps"
    let tmp = $nerr + cerr
    set nerr = "$&tmp"
    let tmp = $minpw
    if cminps < tmp
      let tmp = cminps
    end
    set minpw = "$&tmp"
    let m = m + 1
  end
  destroy all
  let i = i + 1
end
echo "count_errors = $nerr"
echo "min_pulse_ps = $minpw"
.endc
.end
