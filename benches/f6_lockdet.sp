* f6_lockdet: design review F6's test. pfd + lockdet as transistors; ref and
* fb at 50 MHz, fb leading and lagging by 0, 60 ps and 2 ns; then the offsets
* where inlock flips (bisection, both signs). drumbeat-ring.
* Run: python3 benches/run_deck.py benches/f6_lockdet.sp --corner tt
* off > 0: fb lags ref (up wider); off < 0: fb leads (dn wider).
* inlock is read after the third reference cycle's falling edge, and must agree
* with the second's (a flip-flop that did not settle reads as an error).
* A failed simulation or measure prints a failing value (errors 99, window 0).
* Figures: lockdet_errors (0 and +-60 ps must read 1, +-2 ns must read 0),
* window_lead_ps, window_lag_ps (the thresholds), pfd_min_width_ps (the PFD's
* reset delay seen at up and dn at zero error), pfd_dz_gain_* (the change of
* up - dn width per ps of error at +-10 ps: 1 = no dead zone), p_lockdet_uw,
* p_pfd_uw (at zero error).
.include header.spice
.include cells.spice
.param off=0
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vddp vddp 0 {vdd}
vrst rstb 0 pwl(0 0 1n 0 1.05n {vdd})
vref ref 0 pulse(0 {vdd} 5n 50p 50p 9.95n 20n)
* 0.1234 ps added to the offset keeps fb's breakpoints off ref's (else the
* simulator can stall on two nearly equal breakpoints): negligible.
vfb fb 0 pulse(0 {vdd} {5n+off+0.1234p} 50p 50p 9.95n 20n)
xpfd vddp 0 ref fb rstb up upb dn dnb pfd
* the pump's switch gates load the PFD outputs (about 20 fF each, cp.spice)
cu up 0 20f
cub upb 0 20f
cd dn 0 20f
cdb dnb 0 20f
xld vddl 0 ref up dn inlock lockdet
.control
set num_threads=1
set errs = 0
set bad = 0
let vd = @vdd[dc]
let vh = vd/2
set vhv = "$&vh"
* ---- fixed cases
foreach o 0 60e-12 -60e-12 2e-9 -2e-9
  alterparam off=$o
  reset
  tran 5p 60n 0 5p
  let il3 = -1
  let il2 = -1
  meas tran il3 find v(inlock) at=59n
  meas tran il2 find v(inlock) at=39n
  let r3 = il3 gt $vhv
  let r2 = il2 gt $vhv
  if il3 lt 0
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
  end
end
if $bad gt 0
  set errs = 99
end
echo "lockdet_errors = $errs"
* ---- dead zone: up - dn width against error at +-10 ps
foreach o 10e-12 -10e-12
  alterparam off=$o
  reset
  tran 5p 60n 0 2p
  let wu = 0
  let wd = 0
  meas tran wu trig v(up) val=$vhv rise=3 targ v(up) val=$vhv fall=3
  meas tran wd trig v(dn) val=$vhv rise=3 targ v(dn) val=$vhv fall=3
  let g = (wu - wd)/$o
  if wu = 0
    let g = -1
  end
  if $o gt 0
    echo "pfd_dz_gain_lag = $&g"
  else
    echo "pfd_dz_gain_lead = $&g"
  end
end
* ---- thresholds: bisection on |offset| in 0 .. 1 ns, each sign (2 ps
* resolution; the second cycle's inlock). Loop state is kept in variables.
foreach sgn 1 -1
  set lo = 0
  set hi = 1e-9
  foreach it 1 2 3 4 5 6 7 8 9
    let mid = ($lo + $hi)/2
    let om = $sgn*mid
    set midv = "$&mid"
    set omv = "$&om"
    alterparam off=$omv
    reset
    tran 5p 42n 0 5p
    let il2 = -1
    meas tran il2 find v(inlock) at=39n
    if il2 lt 0
      set bad = 1
    end
    if il2 gt $vhv
      set lo = "$midv"
    else
      set hi = "$midv"
    end
  end
  let thr = ($lo + $hi)/2*1e12
  if $lo eq 0
    let thr = 0
  end
  if $hi eq 1e-9
    let thr = 0
  end
  if $bad gt 0
    let thr = 0
  end
  if $sgn gt 0
    echo "window_lag_ps = $&thr"
  else
    echo "window_lead_ps = $&thr"
  end
end
.endc
.end
