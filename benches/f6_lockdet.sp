* f6_lockdet: design review F6's test. pfd + lockdet as transistors; ref and
* fb at 50 MHz, fb leading and lagging by 0, 60 ps and 2 ns; then the offsets
* where inlock flips (bisection, both signs). drumbeat-ring.
* Run: python3 benches/run_deck.py benches/f6_lockdet.sp --corner tt
* off > 0: fb lags ref (up wider); off < 0: fb leads (dn wider).
* Drivers (design review R5): ref and fb are PULSE sources with 300 ps edges
* through kit clock buffers (sky130_fd_sc_hd__clkbuf_4) and a short wire; rstb,
* the pump's code bits and its en through kit buffers (sky130_fd_sc_hd__buf_2);
* the drivers have their own supply. Loads as in pll_core: ref drives the pfd and
* lockdet, and up, upb, dn, dnb drive the pump's switches (the cp instantiated,
* code 7, its out held at vdd/2, its reference an ideal 10 uA sink standing in for
* the bias block) and lockdet (up, dn). Offsets are set at the sources and read
* at the pfd's pins: the two driven inputs differ by the pins' skew (ref carries
* lockdet too), measured at zero offset and added to the thresholds, so that
* window_lead_ps and window_lag_ps are offsets at the pins.
* inlock is read after the third reference cycle's falling edge, and must agree
* with the second's (a flip-flop that did not settle reads as an error).
* A failed simulation or measure prints a failing value (errors 99, window 0).
* Figures: lockdet_errors (0 and +-60 ps must read 1, +-2 ns must read 0),
* window_lead_ps, window_lag_ps (the thresholds), pfd_min_width_ps (the PFD's
* reset delay seen at up and dn at zero error), pfd_dz_gain_* (the change of
* up - dn width per ps of error at the pins, +-10 ps at the sources: 1 = no dead
* zone), p_lockdet_uw,
* p_pfd_uw (at zero error), pin_skew_ps (fb - ref at the pins, zero offset).
* fb's offset is set by alter on its source between runs (no re-parse of the
* netlist), its delay written out to 0.01 fs and read back (a delay not set is a
* failed measure). Only what is measured is saved.
* Parts (benches/run_deck.py runs them side by side, one ngspice process each, and
* joins their figures; the part is .param part of part.spice, 0 = all in one):
* part 1 the fixed cases and the dead zone, part 2 the lag threshold's bisection,
* part 3 the lead threshold's. Parts 2 and 3 print the ends of the bisection's
* last bracket at the source (window_lag_lo_ps, _hi_ps, window_lead_lo_ps, _hi_ps;
* 0 when not found); the runner takes their mean and moves it to the pins with
* part 1's pin_skew_ps, and prints 0 when they are 0 or part 1's lockdet_errors is
* 99 (as this deck does when run as one part).
* Cost: as one process (--serial, 2026-12-22, circuits with junction areas, load
* 4-9) 98 / 101 / 103 CPU s at tt / ss / ff (the circuits before the junction areas:
* 90 / 88 / 102, the same day); in parts (2026-12-21, before the junction areas)
* 108 s (tt, load 5), 165 s (ss, load 8) and 134 s (ff, load 6) wall, 275 / 307 /
* 295 CPU s.
.include header.spice
.include cells.spice
* which part of the bench this process runs (written by benches/run_deck.py)
.include part.spice
.csparam part={part}
* the pump, when the bench's cells do not list it (a listed cp comes first in
* cells.spice, and this copy is then ignored with a redefinition warning)
.include $ROOT/circuits/cp.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param off=0
* drivers: a kit cell and a short wire (about 100 um of metal 2: 100 Ohm, 10 fF
* at the far end), on their own supply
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
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vddp vddp 0 {vdd}
vddc vddc 0 {vdd}
vrst srst 0 pwl(0 0 1n 0 1.3n {vdd})
xdrst srst rstb vdrv 0 drv_bit
vref sref 0 pulse(0 {vdd} 5n 300p 300p 9.7n 20n)
xdref sref ref vdrv 0 drv_clk
* 0.1234 ps added to the offset keeps fb's breakpoints off ref's (else the
* simulator can stall on two nearly equal breakpoints): negligible.
vfb sfb 0 pulse(0 {vdd} {5n+off+0.1234p} 300p 300p 9.7n 20n)
xdfb sfb fb vdrv 0 drv_clk
xpfd vddp 0 ref fb rstb up upb dn dnb pfd
* the pump: its switch gates load up, upb, dn, dnb (code 7, enabled)
vc1 sc1 0 {vdd}
vc0 sc0 0 0
xdi0 sc1 i0 vdrv 0 drv_bit
xdi1 sc1 i1 vdrv 0 drv_bit
xdi2 sc1 i2 vdrv 0 drv_bit
xdi3 sc0 i3 vdrv 0 drv_bit
xden sc1 cpen vdrv 0 drv_bit
iib ib 0 10u
vout out 0 {vdd/2}
xcp vddc 0 up upb dn dnb i0 i1 i2 i3 ib cpen out cp
xld vddl 0 ref up dn inlock lockdet
.save v(ref) v(fb) v(up) v(dn) v(inlock) i(vddl) i(vddp)
.control
set num_threads=1
set errs = 0
set bad = 0
set skewv = 0
let vd = @vdd[dc]
let vh = vd/2
set vhv = "$&vh"
set dot = "."
set psuf = "p"
set fbbad = 0
* ---- fixed cases (part 1)
if (part eq 0) or (part eq 1)
foreach o 0 60e-12 -60e-12 2e-9 -2e-9
  * fb's delay 5 ns + offset + 0.1234 ps, written out to 0.01 fs for alter
  * (no re-parse of the netlist; $&x alone would keep six digits), then read back
  let tdu = floor((5e-9 + ($o) + 0.1234e-12)*1e17 + 0.5)
  let tdh = floor(tdu/1e5)
  let tdl = tdu - tdh*1e5
  set tdhs = "$&tdh"
  set tdls = "$&tdl"
  set pad = ""
  if tdl lt 10000
    set pad = "0"
  end
  if tdl lt 1000
    set pad = "00"
  end
  if tdl lt 100
    set pad = "000"
  end
  if tdl lt 10
    set pad = "0000"
  end
  set tdfs = "$tdhs$dot$pad$tdls$psuf"
  alter @vfb[pulse] = [ 0 $&vd $tdfs 300p 300p 9.7n 20n ]
  let fbp = @vfb[pulse]
  let tdw = 5e-9 + ($o) + 0.1234e-12
  if abs(fbp[2] - tdw) gt 1e-20
    set bad = 1
    set fbbad = 1
    echo "* fb's delay not set: $tdfs for offset $o"
  end
  tran 5p 60n 0 25p
  let il3 = -1
  let il2 = -1
  meas tran il3 find v(inlock) at=59n
  meas tran il2 find v(inlock) at=39n
  let r3 = il3 gt $vhv
  let r2 = il2 gt $vhv
  * -1 is left by a failed measure (a low output may read a few uV below 0 V)
  if il3 lt -0.5
    set bad = 1
  end
  if r3 ne r2
    set bad = 1
  end
  let want = 1
  if abs($o) gt 1e-9
    let want = 0
  end
  if r3 ne want
    let e = $errs + 1
    set errs = "$&e"
  end
  echo "* inlock at fb offset $o s (+ = fb lags) = $&r3 (expected $&want)"
  if $o = 0
    let wu = 0
    let wd = 0
    meas tran wu trig v(up) val=$vhv rise=3 targ v(up) val=$vhv fall=3
    meas tran wd trig v(dn) val=$vhv rise=3 targ v(dn) val=$vhv fall=3
    let wps = (wu+wd)/2*1e12
    if wu = 0
      let wps = -1
    end
    echo "pfd_min_width_ps = $&wps"
    meas tran il avg i(vddl) from=25n to=45n
    meas tran ip avg i(vddp) from=25n to=45n
    let pl = -il*vd*1e6
    let pp = -ip*vd*1e6
    echo "p_lockdet_uw = $&pl"
    echo "p_pfd_uw = $&pp"
    * the pins' skew: fb - ref where the driven inputs cross vdd/2
    let tr = 0
    let tf = 0
    meas tran tr when v(ref)=$vhv rise=2
    meas tran tf when v(fb)=$vhv rise=2
    let skew = tf - tr
    if tr = 0
      set bad = 1
    end
    if tf = 0
      set bad = 1
    end
    set skewv = "$&skew"
    let skps = skew*1e12
    echo "pin_skew_ps = $&skps"
  end
end
if $bad gt 0
  set errs = 99
end
echo "lockdet_errors = $errs"
* ---- dead zone: up - dn width against error at +-10 ps at the source (the gain
* per ps of error at the pins; max step 10 ps here, 25 ps elsewhere: the thresholds
* moved by under 0.1 ps from a 5 ps step); the third pulses end before 47 ns
foreach o 10e-12 -10e-12
  * fb's delay 5 ns + offset + 0.1234 ps, written out to 0.01 fs for alter
  * (no re-parse of the netlist; $&x alone would keep six digits), then read back
  let tdu = floor((5e-9 + ($o) + 0.1234e-12)*1e17 + 0.5)
  let tdh = floor(tdu/1e5)
  let tdl = tdu - tdh*1e5
  set tdhs = "$&tdh"
  set tdls = "$&tdl"
  set pad = ""
  if tdl lt 10000
    set pad = "0"
  end
  if tdl lt 1000
    set pad = "00"
  end
  if tdl lt 100
    set pad = "000"
  end
  if tdl lt 10
    set pad = "0000"
  end
  set tdfs = "$tdhs$dot$pad$tdls$psuf"
  alter @vfb[pulse] = [ 0 $&vd $tdfs 300p 300p 9.7n 20n ]
  let fbp = @vfb[pulse]
  let tdw = 5e-9 + ($o) + 0.1234e-12
  if abs(fbp[2] - tdw) gt 1e-20
    set bad = 1
    set fbbad = 1
    echo "* fb's delay not set: $tdfs for offset $o"
  end
  tran 5p 48n 0 10p
  let wu = 0
  let wd = 0
  meas tran wu trig v(up) val=$vhv rise=3 targ v(up) val=$vhv fall=3
  meas tran wd trig v(dn) val=$vhv rise=3 targ v(dn) val=$vhv fall=3
  let g = (wu - wd)/($o + $skewv)
  if wu = 0
    let g = -1
  end
  if $fbbad gt 0
    let g = -1
  end
  if $o gt 0
    echo "pfd_dz_gain_lag = $&g"
  else
    echo "pfd_dz_gain_lead = $&g"
  end
end
end
* ---- thresholds: bisection on |offset| at the source in 0 .. 1 ns, each sign
* (2 ps resolution; the second cycle's inlock), then moved to the pins by the
* skew. Loop state is kept in variables.
foreach sgn 1 -1
  let dopart = (part eq 0) or ((part eq 2) and ($sgn gt 0)) or ((part eq 3) and ($sgn lt 0))
  if dopart
  set lo = 0
  set hi = 1e-9
  foreach it 1 2 3 4 5 6 7 8 9
    let mid = ($lo + $hi)/2
    let om = $sgn*mid
    set midv = "$&mid"
    set omv = "$&om"
    * fb's delay 5 ns + offset + 0.1234 ps, written out to 0.01 fs for alter
    * (no re-parse of the netlist; $&x alone would keep six digits), then read back
    let tdu = floor((5e-9 + ($omv) + 0.1234e-12)*1e17 + 0.5)
    let tdh = floor(tdu/1e5)
    let tdl = tdu - tdh*1e5
    set tdhs = "$&tdh"
    set tdls = "$&tdl"
    set pad = ""
    if tdl lt 10000
      set pad = "0"
    end
    if tdl lt 1000
      set pad = "00"
    end
    if tdl lt 100
      set pad = "000"
    end
    if tdl lt 10
      set pad = "0000"
    end
    set tdfs = "$tdhs$dot$pad$tdls$psuf"
    alter @vfb[pulse] = [ 0 $&vd $tdfs 300p 300p 9.7n 20n ]
    let fbp = @vfb[pulse]
    let tdw = 5e-9 + ($omv) + 0.1234e-12
    if abs(fbp[2] - tdw) gt 1e-20
      set bad = 1
      set fbbad = 1
      echo "* fb's delay not set: $tdfs for offset $omv"
    end
    tran 5p 42n 0 25p
    let il2 = -1
    meas tran il2 find v(inlock) at=39n
    if il2 lt -0.5
      set bad = 1
    end
    if il2 gt $vhv
      set lo = "$midv"
    else
      set hi = "$midv"
    end
  end
  * at the pins: fb's pin offset is the source's plus the skew (in parts 2 and 3
  * the skew is part 1's, added by the runner)
  let thr = (($lo + $hi)/2 + $sgn*$skewv)*1e12
  if $lo eq 0
    let thr = 0
  end
  if $hi eq 1e-9
    let thr = 0
  end
  if $bad gt 0
    let thr = 0
  end
  if part gt 0
    * the bracket's ends (each of six digits, so printed whole); 0 when not found
    let blo = $lo*1e12
    let bhi = $hi*1e12
    if thr eq 0
      let blo = 0
      let bhi = 0
    end
    if $sgn gt 0
      echo "window_lag_lo_ps = $&blo"
      echo "window_lag_hi_ps = $&bhi"
    else
      echo "window_lead_lo_ps = $&blo"
      echo "window_lead_hi_ps = $&bhi"
    end
  else
    if $sgn gt 0
      echo "window_lag_ps = $&thr"
    else
      echo "window_lead_ps = $&thr"
    end
  end
  end
end
.endc
.end
