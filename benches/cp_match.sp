* cp_match: pump up/down matching over the control window, Icp per code, and
* the static phase offset from the net charge per reference cycle at zero
* phase error (pfd + cp as transistors). drumbeat-ring.
* Run: python3 benches/run_deck.py benches/cp_match.sp --corner tt
* Stand-in for the bias block: an ideal 10 uA sink on ib (the cp holds the
* PMOS diode). Two pumps: xcp with its switch gates held by DC sources (the
* currents), xcp2 driven by the pfd (the charge per cycle); each out is held
* by a DC source (vout, vout2) whose current is the pump's.
* Drivers (design review R5): ref and fb are PULSE sources with 300 ps edges
* through kit clock buffers (sky130_fd_sc_hd__clkbuf_4) and a short wire; the
* code bits, en and rstb through kit buffers (sky130_fd_sc_hd__buf_2); the
* drivers have their own supply. Loads as in pll_core: the pfd's outputs drive
* xcp2's switches and lockdet (up, dn), and ref drives the pfd and lockdet.
* Zero phase error is taken at the pfd's pins: fb's source is moved by the
* pins' skew (ref carries lockdet too), read in a first run.
* Figures: icp_up_uA_cN, icp_dn_uA_cN (code N at vdd/2); icp_mismatch_max_pct
* (code 7, |Iup - Idn| / mean, worst over 0.45 .. vdd-0.45); qnet_worst_fc
* (net charge into out per reference cycle at zero phase error, worst of
* out = 0.45, vdd/2, vdd-0.45); static_offset_ps (worst |qnet| / Icp: the
* phase error at which the pump's net charge is zero); p_pfd_uw, p_cp_uw
* (pfd loaded by the pump, and pump with its 10 uA reference, at vdd/2,
* code 7, 50 MHz, zero phase error); pin_skew_ps. A failed measure prints 1e6.
.include header.spice
.include cells.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vupb=0 vdn=0 c0=1 c1=1 c2=1 c3=0 vo={vdd/2} skew=0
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
iib ib 0 10u
iib2 ib2 0 10u
* code bits and en (both pumps), through kit buffers
vi0 si0 0 {c0*vdd}
vi1 si1 0 {c1*vdd}
vi2 si2 0 {c2*vdd}
vi3 si3 0 {c3*vdd}
ven sen 0 {vdd}
xdi0 si0 i0 vdrv 0 drv_bit
xdi1 si1 i1 vdrv 0 drv_bit
xdi2 si2 i2 vdrv 0 drv_bit
xdi3 si3 i3 vdrv 0 drv_bit
xden sen en vdrv 0 drv_bit
* DC pump: switch gates held by sources (up only, or dn only): static states
vupb upb 0 {vupb}
vup up 0 {vdd-vupb}
vdn dn 0 {vdn}
vdnb dnb 0 {vdd-vdn}
vout out 0 {vo}
xcp vdd 0 up upb dn dnb i0 i1 i2 i3 ib en out cp
* transient pump: driven by the pfd (its real gate load), ref and fb in phase
* at the pfd's pins (fb's source moved by -skew)
vddc vddc 0 {vdd}
vddp vddp 0 {vdd}
vddl vddl 0 {vdd}
vrstb srstb 0 pwl(0 0 1n 0 1.3n {vdd})
xdrst srstb rstb vdrv 0 drv_bit
vref sref 0 pulse(0 {vdd} 2n 300p 300p 9.7n 20n)
vfb sfb 0 pulse(0 {vdd} {2n-skew} 300p 300p 9.7n 20n)
xdref sref ref vdrv 0 drv_clk
xdfb sfb fb vdrv 0 drv_clk
xpfd vddp 0 ref fb rstb pu pub pd pdb pfd
vout2 out2 0 {vo}
xcp2 vddc 0 pu pub pd pdb i0 i1 i2 i3 ib2 en out2 cp
xld vddl 0 ref pu pd inlock lockdet
cinl inlock 0 2f
.control
set num_threads=1
* scalars across analyses are kept in variables (set), vectors by plot name
let vd = @vdd[dc]
let vhi = vd - 0.45
let vmid = vd/2
set vdv = "$&vd"
set vhiv = "$&vhi"
set vmidv = "$&vmid"
set fails = 0
set icp7 = 0
* ---- matching over the window at code 7 (up only, then dn only)
alterparam vupb=0
alterparam vdn=0
reset
dc vout 0.45 $vhiv 0.01
let iup = i(vout)
alterparam vupb=$vdv
alterparam vdn=$vdv
reset
dc vout 0.45 $vhiv 0.01
let idn = -i(vout)
let mmax = 1e6
let mm = 100*abs(dc1.iup - idn)/((dc1.iup + idn)/2)
let mmax = vecmax(mm)
if length(mm) < 10
  let mmax = 1e6
end
let iupmin = vecmin(dc1.iup)*1e6
let iupmax = vecmax(dc1.iup)*1e6
let idnmin = vecmin(idn)*1e6
let idnmax = vecmax(idn)*1e6
echo "* up current over the window, uA: $&iupmin .. $&iupmax"
echo "* dn current over the window, uA: $&idnmin .. $&idnmax"
echo "icp_mismatch_max_pct = $&mmax"
* ---- Icp per code at vdd/2
alterparam vo=$vmidv
foreach code 0 7 15
  if $code = 0
    alterparam c0=0
    alterparam c1=0
    alterparam c2=0
    alterparam c3=0
  end
  if $code = 7
    alterparam c0=1
    alterparam c1=1
    alterparam c2=1
    alterparam c3=0
  end
  if $code = 15
    alterparam c0=1
    alterparam c1=1
    alterparam c2=1
    alterparam c3=1
  end
  alterparam vupb=0
  alterparam vdn=0
  reset
  op
  let iu = i(vout)*1e6
  set iuv = "$&iu"
  alterparam vupb=$vdv
  alterparam vdn=$vdv
  reset
  op
  let id = -i(vout)*1e6
  echo "icp_up_uA_c$code = $iuv"
  echo "icp_dn_uA_c$code = $&id"
  if $code = 7
    let ic7 = ($iuv + id)/2
    set icp7 = "$&ic7"
  end
end
* ---- net charge per cycle at zero phase error, code 7, pfd driving the pump
alterparam c0=1
alterparam c1=1
alterparam c2=1
alterparam c3=0
* the pins' skew (fb - ref at vdd/2) with the sources in phase
alterparam skew=0
alterparam vo=$vmidv
reset
tran 5p 10n 0 5p
let tr = 0
let tf = 0
meas tran tr when v(ref)=$vmidv rise=1
meas tran tf when v(fb)=$vmidv rise=1
let sk = tf - tr
if tr = 0
  set fails = 1
end
if tf = 0
  set fails = 1
end
let skps = sk*1e12
echo "pin_skew_ps = $&skps"
set skv = "$&sk"
alterparam skew=$skv
set qworst = 0
foreach vov 0.45 $vmidv $vhiv
  alterparam vo=$vov
  reset
  tran 5p 50n 0 2p
  let qnet = 1e9
  meas tran qnet integ i(vout2) from=30n to=50n
  let qfc = qnet*1e15
  echo "* net charge into out per cycle at out = $vov V: $&qfc fC"
  if abs(qfc) > 1e6
    set fails = 1
  end
  let qw = $qworst
  if abs(qfc) > abs(qw)
    set qworst = "$&qfc"
  end
  if $vov = $vmidv
    meas tran ivp avg i(vddp) from=30n to=50n
    meas tran ivc avg i(vddc) from=30n to=50n
    let pp = -ivp*vd*1e6
    let pc = -ivc*vd*1e6
    echo "p_pfd_uw = $&pp"
    echo "p_cp_uw = $&pc"
  end
end
* offset: the phase error at which the pump's net charge is zero, worst |qnet|/Icp
let sop = 1e6
let sop = abs($qworst)*1e-15/($icp7*1e-6)*1e12
if $fails > 0
  let sop = 1e6
end
echo "qnet_worst_fc = $qworst"
echo "static_offset_ps = $&sop"
.endc
.end
