* preset: holds vctrl at the control window's middle (vdd/2) while en = 1;
* high impedance (off devices' leakage only) while en = 0. drumbeat-ring, the
* architecture, section Leaf blocks: ports vdd vss en vctrl.
*
* A class-AB follower with replica bias: a resistor divider sets r = vdd/2;
* an NMOS diode (va = r + Vgs_n) and a PMOS diode (vb = r - |Vgs_p|) carry the
* same current I (about 2.5 uA, mirrored from one reference), so the divider
* carries no net diode current. The output pair (NMOS from vdd, gate va;
* PMOS to vss, gate vb; each source reaches vctrl through its enable switch) is
* the same pair of devices 5 times wider: at vctrl = r each carries 5 I and the
* two cancel, so vctrl settles on r with no Vt offset (both sides see the same
* body bias). Away from r one side turns hard on (class AB): at ss 25 pF settles
* to within 10 mV of vdd/2 in about 190 ns from 0 V and 275 ns from vdd.
* Low-Vt devices in the chain: va and vb must stay inside the rails at every
* corner (a standard PMOS's |Vgs| of ~1.1 V would put vb below vss).
* Current while on: divider ~9 uA + reference and mirrors ~9 uA + output
* pair ~15 uA; while off: all paths cut by the en switches, the output pair's
* gates parked and its sources cut from vctrl by XSno and XSpo, each off with a
* negative Vgs: vctrl sees about 30 fF and well under 1 nA (ss and ff at
* 125 C; schematic).
* Residual error (no trim, tt/ss/ff): -2.3 / +8.0 / -7.1 mV: DIBL of the output
* pair (Vds vdd/2 against the diodes' ~0.6 V) and mirror mismatch into r; the
* divider is skewed by 0.08% to centre the three corners.
* Note: in the loop, C1 sits behind the filter's 11 kOhm; vctrl itself reaches
* vdd/2 quickly, C1 follows with R*C1 = 0.28 us.
* Junctions and wires (schematic estimates until drawn): every fet carries its drain
* and source areas, ad = as = 0.29 w and pd = ps = 2 (w + 0.29) for an end diffusion;
* a diffusion shared inside a stack is split, 0.145 w and w + 0.29 to each device.
* Each internal net that reaches a gate, a sub-block's pin or a passive carries
* 0.4 fF a connection (cw_*, about 4 um of metal 1 a connection).
.subckt preset vdd vss en vctrl
XIp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enb = NOT en, static: small
XIn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ inverter
* divider: r = vdd/2 (matched high-poly halves), about 9 uA
XSd1 d1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ divider switch: wide, its Ron (~0.3 kOhm) matched to the lower one
XRd1 d1 r vss sky130_fd_pr__res_high_po w=0.35 l=90.07     $ 90 kOhm upper half (0.08% longer: centres the corners)
XRd2 r d2 vss sky130_fd_pr__res_high_po w=0.35 l=89.93     $ 90 kOhm lower half
XSd2 d2 en vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ divider switch, as the upper one (same Ron)
* reference current: long PMOS (on while en) into an NMOS diode, ~2.5 uA
XPref nref enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long: ~2.3 uA from vdd (value not critical; sets the on-current)
XNref nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference diode; 2 um long (mirror accuracy), small gates: starts in ~20 ns
XNm1 vb nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ I into the PMOS diode (sink)
XNm2 pm nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ I into the PMOS mirror
XPm1 pm pm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PMOS mirror diode
XPm2 va pm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ I into the NMOS diode (source); the sink/source mismatch x 45 kOhm moves r
* replica diodes on r
XNd nd va r vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=0.58 as=1.16 pd=4.29 ps=8.58 $ va = r + Vgs_n(I); 1 um long: little DIBL against the output
XSn va en nd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29 $ closes the diode while en (drain side: no effect on Vgs); open when off
XPd pd vb r vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=1.16 as=2.32 pd=8.29 ps=16.58 $ vb = r - |Vgs_p(I)|; wide (weak inversion) so vb stays above ~0.1 V for the sink
XSp vb enb pd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29 $ closes the diode while en; open when off (no path va-r-vb)
* output pair: 5x the diodes, drains on the rails; their sources reach vctrl through the
* enable switches XSno and XSpo. Off, each switch's gate sits at the far rail, at least
* 0.45 V past both of its sides over the window (vctrl there, the parked pair's source on
* the other side): vctrl sees the switches' junctions and overlaps only
XNo vdd va sno vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=2.9 pd=40.58 ps=20.29 $ pulls vctrl up to r, 5 I at rest
XSno sno en vctrl vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=2.9 as=5.8 pd=20.29 ps=40.58 $ enable switch: wide, does not limit the slewing current; off: Vgs <= -0.45 V over the window
XPo vss vb spo vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=5.8 pd=80.58 ps=40.29 $ pulls vctrl down to r, 5 I at rest
XSpo spo enb vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=5.8 as=11.6 pd=40.29 ps=80.58 $ enable switch: low-Vt (conducts at vdd/2 at ss), the kit's least l for it; off: Vsg <= -0.45 V over the window
* off state: output gates parked on the far side (va = vdd, vb = vss) and the pair's
* sources at the rails behind the switches (sno = vdd, spo = vss)
XOa va en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ en = 0: va = vdd
XOb vb enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ en = 0: vb = vss
XOs sno en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ en = 0: sno = vdd, a firm DC level (else it floats on pA at -40 C); least size
XOt spo enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ en = 0: spo = vss, as XOs
XOm pm en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ en = 0: PMOS mirror fully off
* estimated wire loads (0.4 fF a connection)
cw_d1 d1 vss 0.8f $ wire load estimate, 2 connections
cw_d2 d2 vss 0.8f $ wire load estimate, 2 connections
cw_enb enb vss 3.2f $ wire load estimate, 8 connections
cw_nref nref vss 2f $ wire load estimate, 5 connections
cw_pm pm vss 2f $ wire load estimate, 5 connections
cw_r r vss 1.6f $ wire load estimate, 4 connections
cw_va va vss 2f $ wire load estimate, 5 connections
cw_vb vb vss 2f $ wire load estimate, 5 connections
.ends preset
