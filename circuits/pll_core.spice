* pll_core: drumbeat-ring's analog core, the twelve leaf blocks wired as the
* architecture's block diagram plans (ports in the order of the architecture,
* section Leaf blocks). Not a listed cell: benches .include it after the cells.
*
* Phase order: ring stage i gives oip/oin; o(i)p lags o(i-1)p by T/8 and o0n lags
* o3p by T/8, so buffer i gives ph(i) from its true output and ph(i+4) from its
* complement: ph0..ph7 lag in order by T/8.
* Wire loads (estimates until drawn): each net between blocks carries 1.5 fF a block
* pin it reaches (cw_*, about 15 um of routing a pin); the ring's outputs and bias
* lines carry theirs inside circuits/ring.spice. outbuf_load's fets carry their
* junction areas and wire loads exactly as outbuf's stages 1 and 2 (R4).
.subckt pll_core vdd vss ref rstb en n0 n1 n2 n3 n4 k0 k1 k2 b0 b1 b2 b3 b4
+ i0 i1 i2 i3 cp_en preset_en clk_out fdiv inlock vctrl
xbias  vdd vss en ib_cp ib_rep bias
xrep   vdd vss vctrl ib_rep vbp vbn replica
xring  vdd vss vbp vbn b0 b1 b2 b3 b4 o0p o0n o1p o1n o2p o2n o3p o3n ring
xpb0   vdd vss o0p o0n ph0 ph4 phasebuf
xpb1   vdd vss o1p o1n ph1 ph5 phasebuf
xpb2   vdd vss o2p o2n ph2 ph6 phasebuf
xpb3   vdd vss o3p o3n ph3 ph7 phasebuf
xsel   vdd vss ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 k0 k1 k2 tc rstb clk_sw selector
xcnt   vdd vss clk_sw n0 n1 n2 n3 n4 rstb fdiv tc counter
xpfd   vdd vss ref fdiv rstb up upb dn dnb pfd
xcp    vdd vss up upb dn dnb i0 i1 i2 i3 ib_cp cp_en vctrl cp
xlpf   vctrl vss lpf
xpre   vdd vss preset_en vctrl preset
xld    vdd vss ref up dn inlock lockdet
xob    vdd vss ph0 clk_out outbuf
* outbuf's first-stage load copied on ph1..ph7 (outbuf_load, below), so every phase
* carries the same load as ph0 (design review R4)
xol1   vdd vss ph1 outbuf_load
xol2   vdd vss ph2 outbuf_load
xol3   vdd vss ph3 outbuf_load
xol4   vdd vss ph4 outbuf_load
xol5   vdd vss ph5 outbuf_load
xol6   vdd vss ph6 outbuf_load
xol7   vdd vss ph7 outbuf_load
* estimated wire loads (1.5 fF a connection)
cw_clk_sw clk_sw vss 3f $ wire load estimate, 2 connections
cw_dn dn vss 4.5f $ wire load estimate, 3 connections
cw_dnb dnb vss 3f $ wire load estimate, 2 connections
cw_fdiv fdiv vss 3f $ wire load estimate, 2 connections
cw_ib_cp ib_cp vss 3f $ wire load estimate, 2 connections
cw_ib_rep ib_rep vss 3f $ wire load estimate, 2 connections
cw_ph0 ph0 vss 4.5f $ wire load estimate, 3 connections
cw_ph1 ph1 vss 4.5f $ wire load estimate, 3 connections
cw_ph2 ph2 vss 4.5f $ wire load estimate, 3 connections
cw_ph3 ph3 vss 4.5f $ wire load estimate, 3 connections
cw_ph4 ph4 vss 4.5f $ wire load estimate, 3 connections
cw_ph5 ph5 vss 4.5f $ wire load estimate, 3 connections
cw_ph6 ph6 vss 4.5f $ wire load estimate, 3 connections
cw_ph7 ph7 vss 4.5f $ wire load estimate, 3 connections
cw_tc tc vss 3f $ wire load estimate, 2 connections
cw_up up vss 4.5f $ wire load estimate, 3 connections
cw_upb upb vss 3f $ wire load estimate, 2 connections
cw_vctrl vctrl vss 6f $ wire load estimate, 4 connections
.ends pll_core

* outbuf_load: the load that outbuf puts on ph0, for each of ph1..ph7 (design review
* R4: with outbuf on ph0 alone, ph0 carried about 3.5 fF more than the other phases,
* 7-10 ps of spacing error through phasebuf's output inverter). A copy of outbuf's
* stages 1 and 2 (circuits/outbuf.spice, XP1..XN2: change them together): stage 1,
* whose output carries stage 2's gates as in outbuf, so that a1 moves as in outbuf
* and the input capacitance, Miller charge of XP1/XN1 included, is the same. It
* lives here, with the wiring, rather than in outbuf.spice: signoff's cell netlist
* keeps only each listed cell's own subcircuits, and outbuf never instantiates it.
* Stage 2's output a2 is left with its own drains only (in outbuf it drives stage 3):
* that changes a1's edge only through stage 2's gate-drain overlap, a second-order
* effect on the input. Checked: a phase buffer's output inverter loaded by outbuf
* (and 250 fF) and an identical one loaded by outbuf_load cross vdd/2 within
* 0.002 ps of each other, rise and fall, at tt, ss and ff. Power: 30 uW each at
* 800 MHz tt (28 ss, 32 ff), 0.21 mW for the seven.
.subckt outbuf_load vdd vss in
XP1 a1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as outbuf's stage 1: the same gate and Miller load on in
XN1 a1 in vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ as outbuf's stage 1 n
XP2 a2 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ stage 2's gate: a1 loaded as in outbuf
XN2 a2 a1 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ stage 2's gate n
* estimated wire loads (0.4 fF a connection)
cw_a1 a1 vss 1.6f $ wire load estimate, 4 connections
.ends outbuf_load
