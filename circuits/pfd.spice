* pfd: tristate phase-frequency detector on the rising edges of ref and fb,
* reset through a delay (no dead zone). drumbeat-ring, the architecture,
* section Leaf blocks: ports vdd vss ref fb rstb up upb dn dnb.
*
* Each side is a resettable edge-triggered set (D = 1) of two clocked stages:
*   a = precharged high while ck low and rst low; pulled low by rst;
*   b = pulled low when ck rises with a high (q = up rises); pulled high by a low.
* Weak keepers hold a and b, so the cell is static at every corner (no node
* relies on charge for the 10 ns half period). rst = NOT(rstb AND NOT(up AND dn
* delayed)): both rising makes a reset pulse after pfd_rdly, which sets the
* minimum up/dn width (370 ps at tt, 459 at ss, 304 at ff: benches/f6_lockdet.sp
* --serial, schematic with junction areas, 2026-12-22) so the pump's switches turn
* fully on before release (no dead zone). rstb = 0 holds rst high: up = dn = 0.
* Outputs: up from an inverter of b, upb from a pass gate of b (delay matched
* to that inverter), each buffered by two inverters: the pair cross in step.
* Loop sign: ref leading makes up (ref clocks the up side).
* Logic devices are minimum length (speed); w in um.

* Junctions and wires (schematic estimates until drawn): every fet carries its drain
* and source areas, ad = as = 0.29 w and pd = ps = 2 (w + 0.29) for an end diffusion;
* a diffusion shared inside a stack is split, 0.145 w and w + 0.29 to each device.
* Each internal net that reaches a gate, a sub-block's pin or a passive carries
* 0.4 fF a connection (cw_*, about 4 um of metal 1 a connection).
.subckt pfd vdd vss ref fb rstb up upb dn dnb
xu vdd vss ref rst up upb uq pfd_half   $ ref side: up
xd vdd vss fb  rst dn dnb dq pfd_half   $ fb side: dn
* reset: n = NAND(uq, dq), delayed by pfd_rdly, rst = NAND(nd, rstb)
XMn1p n  uq vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2 pull-up, small: speed only
XMn2p n  dq vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2 pull-up
XMn1n n  uq n1  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29 $ NAND2 stack, 2x for series
XMn2n n1 dq vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58 $ NAND2 stack
xdly vdd vss n nd pfd_rdly                                $ the reset delay (copied in lockdet)
XMr1p rst nd   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND2 pull-up: drives 2 reset gates a side
XMr2p rst rstb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND2 pull-up (rstb = 0 forces rst)
XMr1n rst nd   r1  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29 $ NAND2 stack
XMr2n r1  rstb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58 $ NAND2 stack
* estimated wire loads (0.4 fF a connection)
cw_dq dq vss 1.2f $ wire load estimate, 3 connections
cw_n n vss 1.6f $ wire load estimate, 4 connections
cw_nd nd vss 1.2f $ wire load estimate, 3 connections
cw_rst rst vss 2f $ wire load estimate, 5 connections
cw_uq uq vss 1.2f $ wire load estimate, 3 connections
.ends pfd

* Reset delay: two inverters (with the loop's gates, 370 ps of minimum up/dn
* width at tt). lockdet_rdly in lockdet.spice is a copy of these
* devices and sizes: keep them the same.
.subckt pfd_rdly vdd vss in out
XM1p x1 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ delay inverter, p/n 2:1 for equal edges
XM1n x1 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay inverter, minimum width
XM2p out x1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ delay inverter, 2x: drives the reset NAND
XM2n out x1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ delay inverter, 2x
* estimated wire loads (0.4 fF a connection)
cw_x1 x1 vss 1.6f $ wire load estimate, 4 connections
.ends pfd_rdly

* One side: ck rising sets q (= out), rst clears it. qi is the internal q for reset.
.subckt pfd_half vdd vss ck rst out outb qi
* stage 1: a high while ck = 0 and rst = 0; low while rst = 1
XM1 s1 ck  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58 $ precharge, series pair 1.5x
XM2 a  rst s1  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29 $ precharge, series pair
XM3 a  rst vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reset pull-down, beats the keeper fast
XMka1 ab a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper forward inverter, small
XMka2 ab a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper forward inverter
XMka3 a ab vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper feedback, weak (long)
XMka4 a ab vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper feedback, weak (long)
* stage 2: b low when ck rises with a high; high when a low
XM4 b  a   vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ clears b (q = 0) on reset
XM5 b  ck  s2  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29 $ evaluate on ck rising, series pair
XM6 s2 a   vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58 $ evaluate, series pair
XMkb1 qi b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ q for reset NAND and keeper
XMkb2 qi b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ q inverter
XMkb3 b qi vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper feedback, weak (long)
XMkb4 b qi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper feedback, weak (long)
* output pair: inverter path (true) and pass-gate path (complement), matched
XMo1p t1 b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ true path inverter, as the q inverter
XMo1n t1 b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ true path inverter
XMtgn c1 vdd b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always-on pass gate: delay of one inverter
XMtgp c1 vss b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ always-on pass gate
XMo2p t2 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ buffer, true
XMo2n t2 t1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ buffer, true
XMc2p c2 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ buffer, complement
XMc2n c2 c1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ buffer, complement
XMx1p c2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak cross-couple: aligns the crossings
XMx1n c2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak cross-couple
XMx2p t2 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak cross-couple
XMx2n t2 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak cross-couple
XMo3p out t2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output drives the pump switch gates
XMo3n out t2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output
XMc3p outb c2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output, complement
XMc3n outb c2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output, complement
* estimated wire loads (0.4 fF a connection)
cw_a a vss 3.2f $ wire load estimate, 8 connections
cw_ab ab vss 1.6f $ wire load estimate, 4 connections
cw_b b vss 4f $ wire load estimate, 10 connections
cw_c1 c1 vss 1.6f $ wire load estimate, 4 connections
cw_c2 c2 vss 3.2f $ wire load estimate, 8 connections
cw_t1 t1 vss 1.6f $ wire load estimate, 4 connections
cw_t2 t2 vss 3.2f $ wire load estimate, 8 connections
.ends pfd_half
