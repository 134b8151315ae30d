counter and outbuf bench: /N count, tc, fdiv timing, recovery, power
* Run: python3 benches/run_deck.py benches/counter.sp --corner tt|ss|ff --out DIR
* The counter (circuits/counter.spice) is fed by a clock at 1 GHz and 400 MHz
* (PULSE with 200 ps edges through a kit clock buffer, sky130_fd_sc_hd__clkbuf_4,
* and a short RC wire: design review R5), for N = 8, 9, 12, 15, 16, after a
* reset of 3.5 clock periods. rstb and the n bits come from PWL sources with
* 200 ps edges through kit buffers (sky130_fd_sc_hd__buf_2) and the same wire;
* the drivers have their own supply. Clock edges are timed where the driven clock
* crosses vdd/2 at the counter's input (measured in each run). Counted from the reset, fdiv rises on the clock edges 3 + kN
* and tc is high in the periods that end there. Per case it checks 5 fdiv rises
* (4 periods) and 5 tc pulses; every wrong period or missing/extra edge is one
* count error; a tc pulse whose width is not 1 clock period (+-15%), whose
* period is not N, or whose edges come later than T/2 - 50 ps after clk's
* rising edge (the selector samples tc on clk's falling edge) is one tc error.
* fdiv's level is checked for glitches (dips to below 70% of vdd while high,
* rises above 30% while low), and tc's while low: fdiv_glitch_errors.
* Also printed: fdiv's and tc's delays from clk's rising edge (50% to 50%) and
* fdiv's duty over all cases.
* Recovery (1 GHz): n 15 -> 16 in mid-count; 15 -> 16 at the reload edge with
* n0..n3 falling before it and n4 rising after it (00000 loaded); 16 -> 15 at
* the reload with n0..n3 rising first (11111 loaded). recover_cycles = the most
* fdiv periods after the change that are not N before the periods stay at N
* (99 when fewer than 3 right periods follow).
* Power-up without reset (rstb high from t = 0, 1 GHz, N = 12), from the
* states c = 1; c = 31 with fdiv = 1; c = 2 with tc = fdiv = ill = 1; c = 16
* (legal, above N): startup_clocks = the clock period in which the first fdiv
* rise of a run of 3 right periods comes, worst case (99 when none).
* Power: counter alone from its own supply, N = 16, clk 800 MHz, two division
* cycles. outbuf: 800 MHz input through a kit clock buffer and the wire (a
* 200 ps-edge PULSE before it), 250 fF load; its input charge is read through a
* 0 V source between the wire and outbuf's input.
* Edges are paired as each rise and the first fall after it (the flops may
* start at mid-rail in the operating point, so an output can start high).
* Every figure is printed as `name = number`; a measure that finds nothing is
* counted as an error or printed as a failing value (99 / -1).
* Parts (design review R7): benches/run_deck.py runs three ngspice processes side
* by side (the part is .param part of part.spice; 0 = everything in one process),
* each printing the figures of what it ran, and joins them (errors summed, the
* least of a min and the most of a max, startup_clocks the most):
*   part 1: count cases at 1 GHz, power-up cases 1, 2 and 3;
*   part 2: count cases at 400 MHz, power, outbuf;
*   part 3: recovery, power-up case 4.
* Cost: as one process (--serial, 2026-12-22, circuits with junction areas, load
* 4-9) 205 / 205 / 243 CPU s at tt / ss / ff (the circuits before the junction
* areas: 228 / 222 / 267 CPU s, the same day); in parts (2026-12-21, before
* the junction areas) 278 s (tt, load 6-8), 262 s (ss, load 6-8) and 308 s
* (ff, load 7) wall, 667 / 623 / 756 CPU s.
.include header.spice
.include cells.spice
* which part of the bench this process runs (written by benches/run_deck.py)
.include part.spice
.csparam part={part}
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.options method=trap
* KLU in place of Sparse 1.3 (factor and solve about half as long): at tt, ss and
* ff every figure the same to the printed digit (2026-12-21)
.options klu
.csparam vdc={vdd}

* case parameters, changed per run by alterparam
.param per=1n tsim=10n
.param b0=0 b1=0 b2=0 b3=1 b4=0
.param a0=0 a1=0 a2=0 a3=1 a4=0
.param tsw=1 tsw4=1
* power-up cases: rs = 1 holds rstb high from t = 0; the flops' outputs start
* at the state given here (s0..s4 the count, stcb = !tc, sfdb = !fdiv,
* sill = !ill); with rs = 0 the reset overrides them
.param rs=0 s0=0 s1=0 s2=0 s3=0 s4=0 stcb=1 sfdb=1 sill=1
.param obtd=1 obper=1.25n

.save v(clk) v(fdiv) v(tc) v(obin) v(obout) i(vsup) i(vsupo) i(vobin)
* drivers (design review R5): a kit cell and a short wire (about 100 um of metal 2:
* 100 Ohm, 10 fF at the far end), on their own supply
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
vdrv vdrv 0 {vdd}

vsup vdd 0 {vdd}
vclk sclk 0 PULSE(0 {vdd} {per} 200p 200p {per/2-200p} {per})
xdclk sclk clk vdrv 0 drv_clk
vrst srst 0 PWL(0 {rs*vdd} {3.5*per} {rs*vdd} {3.5*per+200p} {vdd})
xdrst srst rstb vdrv 0 drv_bit
* n bits: b = value before the change, a = after; n0..n3 change at tsw, n4 at tsw4
vn0 sn0 0 PWL(0 {b0*vdd} {tsw} {b0*vdd} {tsw+200p} {a0*vdd})
xdn0 sn0 n0 vdrv 0 drv_bit
vn1 sn1 0 PWL(0 {b1*vdd} {tsw} {b1*vdd} {tsw+200p} {a1*vdd})
xdn1 sn1 n1 vdrv 0 drv_bit
vn2 sn2 0 PWL(0 {b2*vdd} {tsw} {b2*vdd} {tsw+200p} {a2*vdd})
xdn2 sn2 n2 vdrv 0 drv_bit
vn3 sn3 0 PWL(0 {b3*vdd} {tsw} {b3*vdd} {tsw+200p} {a3*vdd})
xdn3 sn3 n3 vdrv 0 drv_bit
vn4 sn4 0 PWL(0 {b4*vdd} {tsw4} {b4*vdd} {tsw4+200p} {a4*vdd})
xdn4 sn4 n4 vdrv 0 drv_bit
xcnt vdd 0 clk n0 n1 n2 n3 n4 rstb fdiv tc counter
.ic v(xcnt.c0)={s0*vdd} v(xcnt.c1)={s1*vdd} v(xcnt.c2)={s2*vdd} v(xcnt.c3)={s3*vdd}
+ v(xcnt.c4)={s4*vdd} v(xcnt.tcb)={stcb*vdd} v(xcnt.fdb)={sfdb*vdd} v(xcnt.illb)={sill*vdd}
* loads: fdiv into the PFD's input, tc into the selector's sequencer
cfd fdiv 0 5f
ctc tc 0 10f

* outbuf on its own supply; its input idles low until obtd
vsupo vddo 0 {vdd}
vobs sobin 0 PULSE(0 {vdd} {obtd} 200p 200p {obper/2-200p} {obper})
xdob sobin obw vdrv 0 drv_clk
vobin obw obin 0
xob vddo 0 obin obout outbuf
cob obout 0 250f

.control
set num_threads=1
let vh = vdc/2
set cerr = 0
set terr = 0
set gerr = 0
set dmin = 1
set dmax = 0
set dmin1 = 1
set dmax1 = 0
set tdmax = 0
set tfmax = 0
set dutymin = 1
set dutymax = 0

* ================================================================ count cases
foreach fr 1000 400
  foreach nv 8 9 12 15 16
    setplot const
    * 1 GHz in part 1, 400 MHz in part 2
    let dopart = (part eq 0) or ((part eq 1) and ($fr eq 1000)) or ((part eq 2) and ($fr eq 400))
    if dopart
    let T = 1e-6/$fr
    let N = $nv
    let K = 5
    let bb0 = N - 2*floor(N/2)
    let bb1 = floor(N/2) - 2*floor(N/4)
    let bb2 = floor(N/4) - 2*floor(N/8)
    let bb3 = floor(N/8) - 2*floor(N/16)
    let bb4 = floor(N/16) - 2*floor(N/32)
    let ts = (3 + K*N + 2)*T
    let tmx = T/50
    alterparam per = $&T
    alterparam tsim = $&ts
    alterparam b0 = $&bb0
    alterparam b1 = $&bb1
    alterparam b2 = $&bb2
    alterparam b3 = $&bb3
    alterparam b4 = $&bb4
    alterparam a0 = $&bb0
    alterparam a1 = $&bb1
    alterparam a2 = $&bb2
    alterparam a3 = $&bb3
    alterparam a4 = $&bb4
    alterparam tsw = 1
    alterparam tsw4 = 1
    alterparam obtd = 1
    reset
    tran $&tmx $&ts 0 $&tmx
    * clock edges at the counter's input: k T + cko (the driven clock's delay)
    let ck1 = -1
    meas tran ck1 when v(clk)=$&vh rise=1
    let cko = ck1 - T
    let ce = 0
    if ck1 lt 0
      * no clock edge at the counter: a failing count
      let cko = 0
      let ce = 99
    end
    let te = 0
    let gle = 0
    * rising edges of fdiv and tc, counted on the samples (rounded: mean*length of 0/1 samples carries round-off)
    let ab = v(fdiv) gt vh
    let nn = length(ab)
    let ed = ab[1,nn-1]*(1 - ab[0,nn-2])
    let nr = floor(mean(ed)*length(ed) + 0.5)
    let ab = v(tc) gt vh
    let ed = ab[1,nn-1]*(1 - ab[0,nn-2])
    let ntr = floor(mean(ed)*length(ed) + 0.5)
    let ce = ce + abs(nr - K)
    let te = te + abs(ntr - K)
    let km = nr
    if km gt K
      let km = K
    end
    let k = 1
    let prev = -1
    while k le km
      let r = -1
      let f = -1
      meas tran r when v(fdiv)=$&vh rise=$&k
      if (k lt km) and (r gt 0)
        meas tran f when v(fdiv)=$&vh fall=1 td=$&r
      end
      if r lt 0
        let ce = ce + 1
      else
        let dl = r - (T*floor((r - cko)/T) + cko)
        if $fr eq 1000
          if dl lt $dmin1
            set dmin1 = "$&dl"
          end
          if dl gt $dmax1
            set dmax1 = "$&dl"
          end
        else
          if dl lt $dmin
            set dmin = "$&dl"
          end
          if dl gt $dmax
            set dmax = "$&dl"
          end
        end
        if prev gt 0
          let p = (r - prev)/T
          if abs(p - N) gt 0.25
            let ce = ce + 1
            echo count error: N $&N at $fr MHz, period $&p clock periods
          end
          let gm = -1
          let g2 = r - 0.3*T
          meas tran gm max v(fdiv) from=$&lows to=$&g2
          if gm gt 0.3*vdc
            let gle = gle + 1
            echo fdiv glitch while low: N $&N at $fr MHz, $&gm V
          end
        end
        if f gt r
          let du = (f - r)/(N*T)
          if du lt $dutymin
            set dutymin = "$&du"
          end
          if du gt $dutymax
            set dutymax = "$&du"
          end
          let gm = 2
          let g1 = r + 0.3*T
          let g2 = f - 0.3*T
          meas tran gm min v(fdiv) from=$&g1 to=$&g2
          if gm lt 0.7*vdc
            let gle = gle + 1
            echo fdiv glitch while high: N $&N at $fr MHz, $&gm V
          end
          let lows = f + 0.3*T
        else
          if k lt km
            let ce = ce + 1
          end
          let lows = r + 0.3*T
        end
        let prev = r
      end
      let k = k + 1
    end
    * tc pulses: width, period, and edges settled before clk's falling edge
    let km = ntr
    if km gt K
      let km = K
    end
    let k = 1
    let prev = -1
    while k le km
      let r = -1
      let f = -1
      meas tran r when v(tc)=$&vh rise=$&k
      if r gt 0
        meas tran f when v(tc)=$&vh fall=1 td=$&r
      end
      if (r lt 0) or (f lt r)
        let te = te + 1
      else
        let w = (f - r)/T
        let dr = r - (T*floor((r - cko)/T) + cko)
        let df = f - (T*floor((f - cko)/T) + cko)
        if dr gt $tdmax
          set tdmax = "$&dr"
        end
        if df gt $tfmax
          set tfmax = "$&df"
        end
        if abs(w - 1) gt 0.15
          let te = te + 1
          echo tc width error: N $&N at $fr MHz, width $&w clock periods
        end
        if dr gt T/2 - 50e-12
          let te = te + 1
          echo tc late: N $&N at $fr MHz, rise $&dr s after clk
        end
        if df gt T/2 - 50e-12
          let te = te + 1
          echo tc late: N $&N at $fr MHz, fall $&df s after clk
        end
        if prev gt 0
          let gm = -1
          let g1 = prevf + 0.3*T
          let g2 = r - 0.3*T
          meas tran gm max v(tc) from=$&g1 to=$&g2
          if gm gt 0.3*vdc
            let gle = gle + 1
            echo tc glitch while low: N $&N at $fr MHz, $&gm V
          end
          let p = (r - prev)/T
          if abs(p - N) gt 0.25
            let te = te + 1
            echo tc period error: N $&N at $fr MHz, $&p clock periods
          end
        end
      end
      let prev = r
      let prevf = f
      let k = k + 1
    end
    echo case N $&N at $fr MHz: fdiv rises $&nr tc rises $&ntr count errors $&ce tc errors $&te glitches $&gle
    let tot = $cerr + ce
    set cerr = "$&tot"
    let tot = $terr + te
    set terr = "$&tot"
    let tot = $gerr + gle
    set gerr = "$&tot"
    destroy all
    end
  end
end

* ================================================================ recovery
set rmax = 0
* clock 1 GHz, reset to 3.5 ns; cases:
* 1: 15 -> 16 between reloads (reloads of 15 at 18, 33, 48 ns), all bits at 40.5 ns
* 2: 15 -> 16 at the reload at 33 ns: n0..n3 fall 0.4 ns before, n4 rises 0.3 ns after
* 3: 16 -> 15 at the reload at 35 ns: n0..n3 rise 0.4 ns before, n4 falls 0.3 ns after
foreach rc 1 2 3
  setplot const
  * part 3
  if (part eq 0) or (part eq 3)
  let T = 1e-9
  if $rc eq 1
    let N0 = 15
    let N1 = 16
    let t03 = 40.5e-9
    let t4 = 40.5e-9
  end
  if $rc eq 2
    let N0 = 15
    let N1 = 16
    let t03 = 32.6e-9
    let t4 = 33.3e-9
  end
  if $rc eq 3
    let N0 = 16
    let N1 = 15
    let t03 = 34.6e-9
    let t4 = 35.3e-9
  end
  let tch = t03
  if t4 lt tch
    let tch = t4
  end
  let ts = tch + (33 + 5*N1 + 4)*T
  let tmx = T/50
  let bb0 = N0 - 2*floor(N0/2)
  let bb1 = floor(N0/2) - 2*floor(N0/4)
  let bb2 = floor(N0/4) - 2*floor(N0/8)
  let bb3 = floor(N0/8) - 2*floor(N0/16)
  let bb4 = floor(N0/16) - 2*floor(N0/32)
  let aa0 = N1 - 2*floor(N1/2)
  let aa1 = floor(N1/2) - 2*floor(N1/4)
  let aa2 = floor(N1/4) - 2*floor(N1/8)
  let aa3 = floor(N1/8) - 2*floor(N1/16)
  let aa4 = floor(N1/16) - 2*floor(N1/32)
  alterparam per = $&T
  alterparam tsim = $&ts
  alterparam b0 = $&bb0
  alterparam b1 = $&bb1
  alterparam b2 = $&bb2
  alterparam b3 = $&bb3
  alterparam b4 = $&bb4
  alterparam a0 = $&aa0
  alterparam a1 = $&aa1
  alterparam a2 = $&aa2
  alterparam a3 = $&aa3
  alterparam a4 = $&aa4
  alterparam tsw = $&t03
  alterparam tsw4 = $&t4
  alterparam obtd = 1
  reset
  tran $&tmx $&ts 0 $&tmx
  let ab = v(fdiv) gt vh
  let nn = length(ab)
  let ed = ab[1,nn-1]*(1 - ab[0,nn-2])
  let tt = time[1,nn-1]
  let nr = mean(ed)*length(ed)
  let nb = mean(ed*(tt lt tch))*length(ed)
  let k = nb + 1
  let prev = -1
  let j = 0
  let badlast = 0
  let ngood = 0
  while k le nr
    let r = -1
    meas tran r when v(fdiv)=$&vh rise=$&k
    if prev gt 0
      let j = j + 1
      let p = (r - prev)/T
      echo recovery $rc: period $&j after the change: $&p clock periods
      if abs(p - N1) gt 0.25
        let badlast = j
        let ngood = 0
      else
        let ngood = ngood + 1
      end
    end
    let prev = r
    let k = k + 1
  end
  let rcy = badlast
  if ngood lt 3
    let rcy = 99
  end
  echo recovery $rc: $&N0 to $&N1, wrong periods before steady $&rcy
  if rcy gt $rmax
    set rmax = "$&rcy"
  end
  destroy all
  end
end

* ================================================================ power-up, no reset
set sumax = 0
foreach pc 1 2 3 4
  setplot const
  * cases 1, 2 and 3 in part 1, case 4 in part 3
  let dopart = (part eq 0) or ((part eq 1) and ($pc le 3)) or ((part eq 3) and ($pc eq 4))
  if dopart
  let T = 1e-9
  let N1 = 12
  let cc = 1
  let ptc = 0
  let pfd = 0
  let pil = 0
  if $pc eq 2
    let cc = 31
    let pfd = 1
  end
  if $pc eq 3
    let cc = 2
    let ptc = 1
    let pfd = 1
    let pil = 1
  end
  if $pc eq 4
    let cc = 16
  end
  let q0 = cc - 2*floor(cc/2)
  let q1 = floor(cc/2) - 2*floor(cc/4)
  let q2 = floor(cc/4) - 2*floor(cc/8)
  let q3 = floor(cc/8) - 2*floor(cc/16)
  let q4 = floor(cc/16) - 2*floor(cc/32)
  let qt = 1 - ptc
  let qf = 1 - pfd
  let qi = 1 - pil
  let ts = (20 + 4*N1 + 4)*T
  let tmx = T/50
  alterparam per = $&T
  alterparam tsim = $&ts
  alterparam rs = 1
  alterparam b0 = 0
  alterparam b1 = 0
  alterparam b2 = 1
  alterparam b3 = 1
  alterparam b4 = 0
  alterparam a0 = 0
  alterparam a1 = 0
  alterparam a2 = 1
  alterparam a3 = 1
  alterparam a4 = 0
  alterparam tsw = 1
  alterparam tsw4 = 1
  alterparam s0 = $&q0
  alterparam s1 = $&q1
  alterparam s2 = $&q2
  alterparam s3 = $&q3
  alterparam s4 = $&q4
  alterparam stcb = $&qt
  alterparam sfdb = $&qf
  alterparam sill = $&qi
  reset
  tran $&tmx $&ts 0 $&tmx
  let ab = v(fdiv) gt vh
  let nn = length(ab)
  let ed = ab[1,nn-1]*(1 - ab[0,nn-2])
  let nr = mean(ed)*length(ed)
  let k = 1
  let prev = -1
  let ngood = 0
  let tst = -1
  while k le nr
    let r = -1
    meas tran r when v(fdiv)=$&vh rise=$&k
    if prev gt 0
      let p = (r - prev)/T
      if abs(p - N1) gt 0.25
        let ngood = 0
        let tst = r
      else
        let ngood = ngood + 1
      end
    else
      let tst = r
    end
    let prev = r
    let k = k + 1
  end
  let scy = floor(tst/T)
  if ngood lt 3
    let scy = 99
  end
  echo power-up case $pc: count $&cc tc $&ptc fdiv $&pfd ill $&pil: fdiv rises $&nr, steady from clock $&scy
  if scy gt $sumax
    set sumax = "$&scy"
  end
  destroy all
  end
end
alterparam rs = 0
alterparam s0 = 0
alterparam s1 = 0
alterparam s2 = 0
alterparam s3 = 0
alterparam s4 = 0
alterparam stcb = 1
alterparam sfdb = 1
alterparam sill = 1

* ================================================================ power, N = 16 at 800 MHz
* part 2
setplot const
if (part eq 0) or (part eq 2)
let T = 1.25e-9
let N = 16
let ts = (3 + 3*N + 2)*T
let tmx = T/50
alterparam per = $&T
alterparam tsim = $&ts
alterparam b0 = 0
alterparam b1 = 0
alterparam b2 = 0
alterparam b3 = 0
alterparam b4 = 1
alterparam a0 = 0
alterparam a1 = 0
alterparam a2 = 0
alterparam a3 = 0
alterparam a4 = 1
alterparam tsw = 1
alterparam tsw4 = 1
alterparam obtd = 1
reset
tran $&tmx $&ts 0 $&tmx
let p1 = (3 + N + 0.5)*T
let p2 = (3 + 3*N + 0.5)*T
let ia = 1
meas tran ia avg i(vsup) from=$&p1 to=$&p2
let pw = -1
if ia lt 1
  let pw = -ia*vdc*1000
end
set spw = "$&pw"
destroy all
end

* ================================================================ outbuf, 800 MHz into 250 fF
* part 2
setplot const
if (part eq 0) or (part eq 2)
let T = 1.25e-9
let ts = 12e-9
let tmx = 5e-12
alterparam per = 1
alterparam tsim = $&ts
alterparam obtd = 1e-9
alterparam obper = $&T
reset
tran $&tmx $&ts 0 $&tmx
let v10 = 0.1*vdc
let v90 = 0.9*vdc
let tdr = -1
let tdf = -1
let trs = -1
let tfl = -1
let ia = 1
let qin = 1
meas tran tdr trig v(obin) val=$&vh rise=5 targ v(obout) val=$&vh rise=5
meas tran tdf trig v(obin) val=$&vh fall=5 targ v(obout) val=$&vh fall=5
meas tran trs trig v(obout) val=$&v10 rise=5 targ v(obout) val=$&v90 rise=5
meas tran tfl trig v(obout) val=$&v90 fall=5 targ v(obout) val=$&v10 fall=5
let o1 = 1e-9 + 3*T
let o2 = 1e-9 + 7*T
meas tran ia avg i(vsupo) from=$&o1 to=$&o2
* input capacitance: the charge that the source gives on one rising input edge
let q1 = 1e-9 + 4*T - 10e-12
let q2 = q1 + 0.4*T
meas tran qin integ i(vobin) from=$&q1 to=$&q2
let opw = -1
if ia lt 1
  let opw = -ia*vdc*1000
end
let cin = -1
if qin lt 1
  let cin = abs(qin)/vdc*1e15
end
let tdrp = tdr*1e12
let tdfp = tdf*1e12
let trsp = trs*1e12
let tflp = tfl*1e12

end

echo
echo ---- figures
* each part prints the figures of what it ran
if part ne 3
echo count_errors = $cerr
echo tc_width_errors = $terr
echo fdiv_glitch_errors = $gerr
end
if (part eq 0) or (part eq 3)
echo recover_cycles = $rmax
end
if part ne 2
echo startup_clocks = $sumax
end
if (part eq 0) or (part eq 1)
let x = $dmin1*1e12
echo fdiv_delay_min_ps_1ghz = $&x
let x = $dmax1*1e12
echo fdiv_delay_max_ps_1ghz = $&x
end
if (part eq 0) or (part eq 2)
let x = $dmin*1e12
echo fdiv_delay_min_ps_400mhz = $&x
let x = $dmax*1e12
echo fdiv_delay_max_ps_400mhz = $&x
end
if part ne 3
let x = $tdmax*1e12
echo tc_rise_delay_max_ps = $&x
let x = $tfmax*1e12
echo tc_fall_delay_max_ps = $&x
let x = $dutymin*100
echo fdiv_duty_min_pct = $&x
let x = $dutymax*100
echo fdiv_duty_max_pct = $&x
end
if (part eq 0) or (part eq 2)
echo counter_power_mw = $spw
echo outbuf_delay_rise_ps = $&tdrp
echo outbuf_delay_fall_ps = $&tdfp
echo outbuf_rise_ps = $&trsp
echo outbuf_fall_ps = $&tflp
echo outbuf_power_mw = $&opw
echo outbuf_cin_ff = $&cin
end
.endc
.end
