* lockdet: lock detector on the width of (up OR dn). drumbeat-ring, the
* architecture, section Leaf blocks: ports vdd vss ref up dn inlock; design
* review F6 (it must see a leading feedback too).
*
* x = up OR dn is high from the first of ref/fb's edges to the PFD's reset,
* so its width is the PFD's minimum width plus |phase error|, of either sign.
* x's rising edge, delayed by a replica of the PFD's reset path
* (lockdet_rrep: the same NAND2s and the same delay devices) and by a window
* (lockdet_win), clocks a flip-flop that samples x: still high = error wider
* than the window. The result is registered on ref's falling edge (mid-cycle,
* clear of the pulses in lock): inlock = 1 means |error| < window.
* Window (threshold where inlock flips, lead/lag; schematic with junction areas
* and wire loads, benches/f6_lockdet.sp --serial, 2026-12-22): 422/431 ps at tt,
* 593/616 ps at ss, 299/312 ps at ff: it scales with the gates' speed, and is set
* a little above 400 ps at tt so that the fast corner keeps ~50 ps above the 250 ps
* floor for mismatch. Logic devices minimum length unless noted.
* Junctions and wires (schematic estimates until drawn): every fet carries its drain
* and source areas, ad = as = 0.29 w and pd = ps = 2 (w + 0.29) for an end diffusion;
* a diffusion shared inside a stack is split, 0.145 w and w + 0.29 to each device.
* Each internal net that reaches a gate, a sub-block's pin or a passive carries
* 0.4 fF a connection (cw_*, about 4 um of metal 1 a connection).
.subckt lockdet vdd vss ref up dn inlock
* x = up OR dn
XOp1 xo1 up vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58 $ NOR2 series pull-up, 2x
XOp2 xb dn xo1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29 $ NOR2 series pull-up
XOn1 xb up vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR2 pull-down
XOn2 xb dn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR2 pull-down
XOp3 x xb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter: x
XOn3 x xb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ inverter
* sampling clock: x delayed by the reset-path replica and the window
xrep vdd vss x xr lockdet_rrep
xwin vdd vss xr ck1 lockdet_win
* sample x; qb1 = 1 when x had ended (error inside the window)
xs vdd vss x ck1 q1 qb1 lockdet_dff
* register on ref's falling edge
XRp refb ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ refb = NOT ref
XRn refb ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ inverter
xr vdd vss qb1 refb q2 q2b lockdet_dff
XBp inlock q2b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output buffer (to the logic's synchroniser)
XBn inlock q2b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ output buffer
* estimated wire loads (0.4 fF a connection)
cw_ck1 ck1 vss 0.8f $ wire load estimate, 2 connections
cw_q2b q2b vss 1.2f $ wire load estimate, 3 connections
cw_qb1 qb1 vss 0.8f $ wire load estimate, 2 connections
cw_refb refb vss 1.2f $ wire load estimate, 3 connections
cw_x x vss 1.6f $ wire load estimate, 4 connections
cw_xb xb vss 2f $ wire load estimate, 5 connections
cw_xr xr vss 0.8f $ wire load estimate, 2 connections
.ends lockdet

* Replica of the PFD's reset path (pfd.spice): NAND2 as pfd's n-NAND (one
* input held high), the delay devices of pfd_rdly, NAND2 as pfd's rst-NAND,
* loaded as in the PFD (the a/b reset gates of both sides). Same devices and
* sizes as there: keep them the same.
.subckt lockdet_rrep vdd vss in out
XMn1p n  in  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as pfd XMn1p
XMn2p n  vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as pfd XMn2p (held off)
XMn1n n  in  n1  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29 $ as pfd XMn1n
XMn2n n1 vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58 $ as pfd XMn2n (held on)
xdly vdd vss n nd lockdet_rdly
XMr1p out nd  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as pfd XMr1p
XMr2p out vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as pfd XMr2p (held off)
XMr1n out nd  r1  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29 $ as pfd XMr1n
XMr2n r1  vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58 $ as pfd XMr2n (held on)
* load as in the PFD: per side XM2 (p, w=2) and XM3 (n, w=2), two sides
XLp1 vdd out vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate load as pfd_half XM2
XLp2 vdd out vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate load as pfd_half XM2 (other side)
XLn1 vss out vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate load as pfd_half XM3
XLn2 vss out vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate load as pfd_half XM3 (other side)
* estimated wire loads (0.4 fF a connection)
cw_n n vss 1.6f $ wire load estimate, 4 connections
cw_nd nd vss 1.2f $ wire load estimate, 3 connections
.ends lockdet_rrep

* Copy of pfd_rdly (pfd.spice): the same devices and sizes.
.subckt lockdet_rdly vdd vss in out
XM1p x1 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as pfd_rdly XM1p
XM1n x1 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as pfd_rdly XM1n
XM2p out x1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as pfd_rdly XM2p
XM2n out x1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as pfd_rdly XM2n
* estimated wire loads (0.4 fF a connection)
cw_x1 x1 vss 1.6f $ wire load estimate, 4 connections
.ends lockdet_rdly

* The window: four inverters of 0.445 um length (slow per stage, few stages; the
* same kind of device as the PFD, so it follows the corner as the PFD does).
* Threshold = replica (~195 ps) + window (~615 ps) + flip-flop - the PFD's
* minimum width of x (~395 ps): ~425 ps at tt (scratch deck at tt, 2026-12-22).
.subckt lockdet_win vdd vss in out
XW1p w1 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.445 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ window inverter (~150 ps each at tt); l = 0.445 sets the window near 420 ps at tt with the junctions and wire loads
XW1n w1 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.445 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ window inverter
XW2p w2 w1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.445 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ window inverter
XW2n w2 w1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.445 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ window inverter
XW3p w3 w2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.445 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ window inverter
XW3n w3 w2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.445 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ window inverter
XW4p out w3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.445 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ window inverter
XW4n out w3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.445 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ window inverter
* estimated wire loads (0.4 fF a connection)
cw_w1 w1 vss 1.6f $ wire load estimate, 4 connections
cw_w2 w2 vss 1.6f $ wire load estimate, 4 connections
cw_w3 w3 vss 1.6f $ wire load estimate, 4 connections
.ends lockdet_win

* Static positive-edge master-slave flip-flop (pass gates), q and qb.
.subckt lockdet_dff vdd vss d ck q qb
XC1p ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clock inverter
XC1n ckb ck vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clock inverter
XC2p ckd ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clock inverter
XC2n ckd ckb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clock inverter
* master: transparent while ck = 0
XT1n d ckb m1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ input pass gate
XT1p d ckd m1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input pass gate
XM1p m2 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ master inverter
XM1n m2 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ master inverter
XM2p m3 m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master feedback inverter, small
XM2n m3 m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master feedback inverter
XT2n m3 ckd m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback pass gate (ck = 1)
XT2p m3 ckb m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback pass gate
* slave: transparent while ck = 1
XT3n m2 ckd s1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ slave pass gate
XT3p m2 ckb s1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slave pass gate
XS1p q s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slave inverter: q
XS1n q s1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ slave inverter
XS2p s3 q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave feedback inverter, small
XS2n s3 q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave feedback inverter
XT4n s3 ckb s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback pass gate (ck = 0)
XT4p s3 ckd s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback pass gate
XQp qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ qb
XQn qb q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ qb
* estimated wire loads (0.4 fF a connection)
cw_ckb ckb vss 3.2f $ wire load estimate, 8 connections
cw_ckd ckd vss 2.4f $ wire load estimate, 6 connections
cw_m1 m1 vss 2.4f $ wire load estimate, 6 connections
cw_m2 m2 vss 2.4f $ wire load estimate, 6 connections
cw_s1 s1 vss 2.4f $ wire load estimate, 6 connections
.ends lockdet_dff
