* outbuf: CMOS taper from ph0 into the clock tree's root (250 fF), 400-800 MHz.
* The architecture, section Leaf blocks; budget 1.5 mW at 800 MHz tt.
* Four inverters (even: out follows in), each ~3x the one before: the first
* loads ph0 with ~2.5 fF (limit ~5 fF), the last (15/42 um) drives 250 fF with
* 10-90% edges under 100 ps at tt. Total effort 250 fF / 3 fF ~ 80, four
* stages of ~3 (near the optimum for speed at little power: the stages' own
* capacitance adds about 0.45 mW to the load's 0.65 mW at 800 MHz).
* With the junction areas and wire loads (benches/counter.sp --serial, 2026-12-22,
* 800 MHz into 250 fF): input 2.55 fF; rise/fall 85/74 ps at tt, 101/97 at ss,
* 70/53 at ff; delay 238/234 ps at tt; 1.11 mW at tt.
* p/n = 2.8: at 250 fF the sky130 pfet needs ~2.8x the nfet's width for equal
* edges (2.2x gave 96 ps rise against 70 ps fall, before the junction areas), so
* out's duty follows ph0's.
* L = 0.15 um everywhere (speed); bodies to the rails.
* circuits/pll_core.spice copies stages 1 and 2 (outbuf_load) onto ph1..ph7, so that
* every phase carries the same load (design review R4): change them together.
* Junctions and wires (schematic estimates until drawn): every fet carries its drain
* and source areas, ad = as = 0.29 w and pd = ps = 2 (w + 0.29) for an end diffusion;
* a diffusion shared inside a stack is split, 0.145 w and w + 0.29 to each device.
* Each internal net that reaches a gate, a sub-block's pin or a passive carries
* 0.4 fF a connection (cw_*, about 4 um of metal 1 a connection).
.subckt outbuf vdd vss in out
XP1 a1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stage 1: ~2.5 fF on ph0 together with XN1
XN1 a1 in vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ stage 1 n
XP2 a2 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ stage 2: 3x
XN2 a2 a1 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ stage 2 n
XP3 a3 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ stage 3: ~3x
XN3 a3 a2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ stage 3 n
XP4 out a3 vdd vdd sky130_fd_pr__pfet_01v8 w=42 l=0.15 ad=12.18 as=12.18 pd=84.58 ps=84.58 $ stage 4: drives 250 fF (rise ~85 ps at tt), ~3x its gate cap
XN4 out a3 vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ stage 4 n (fall ~74 ps at tt)
* estimated wire loads (0.4 fF a connection)
cw_a1 a1 vss 1.6f $ wire load estimate, 4 connections
cw_a2 a2 vss 1.6f $ wire load estimate, 4 connections
cw_a3 a3 vss 1.6f $ wire load estimate, 4 connections
.ends outbuf

