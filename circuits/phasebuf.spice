* phasebuf: differential ring output -> two rail-to-rail CMOS phases.
* The architecture, section Leaf blocks (used 4x: ph(i) from a stage's true
* output, ph(i+4) from its complement) and section Loop and budgets (phase
* buffers about 2 mW for four at 800 MHz, spacing error <= 4 ps).
*
* Why this topology (attempt 2 of the phase spacing; docs/failures.md): at
* 800 MHz the ring's differential slope at its crossing is only about
* 2.2 mV/ps, so a comparator that reads the crossing turns each mV of its own
* offset into about 0.45 ps; the first cut's differential pair and mirrors
* spread each rising edge by 13-34 ps (sigma). Here no device compares the two
* ring outputs. Each side is on its own: the ring output is AC-coupled through
* a MiM capacitor into an inverter whose own output biases its input through
* a poly resistor (self-biased at its trip point), and so is the second
* inverter. A threshold mismatch of an inverter moves its bias with it, not the
* crossing: each side switches where its ring output crosses its own mean, so
* each phase follows the centre of its ring output's high half. This also
* drops most of the ring's own offsets (its pair and load mismatch move the
* differential crossing, not the centre of each single-ended wave): in the
* scratch runs the ring's own spacing error of 8.1 ps (worst, mean of 9
* samples) reached the phases as 2.3 ps.
* Cross-coupled inverters between the two sides' second inverters, as strong
* as the output stage's pre-driver: each side's z node is driven by its own
* second inverter and, through a keeper, by the other side's, so each phase's
* edge is a mean of its two sides: of the ring's rising single-ended edge on one
* side (pulled up by the stage's symmetric load) and its falling edge on the
* other (pulled down by the pair's tail current). The two carry the ring's
* mismatch differently, and their mean takes part of it out: at 400 MHz (tt,
* mismatch seeds 7 and 9) an ideal follower of either edge alone would see
* 10.5 and 6.8 ps (rising) or 6.2 and 9.5 ps (falling) of worst spacing error,
* of their mean 6.5 and 5.8 ps.
* outp follows inp, outn follows inn (four inversions each side).
*
* Sizes (tt; the phases bench, benches/phases.py, 800 and 400 MHz in pll_core):
* the first inverter's NMOS set the rising edges (nfet_01v8 3 x 0.15 um: 1.2 ps
* of spacing sigma alone at 800 MHz; nfet_01v8_lvt 2 x 0.3 um here). A buffer's
* own delay spreads by about 2 ps (sd) at 400 MHz, 1 ps at 800 (a self-biased
* inverter's residual offset is its trip point's mismatch over the input slope
* plus 2 vdd / T, so it grows with the period); doubling the first inverter's
* p or n area did not move it measurably (scratch: 16 buffers on the ring's
* recorded waveform). Feedback resistors: 45 kOhm on the first inverter, 20 kOhm
* on the second: after the .ic kick the two sides settle to 0.2 ps of each
* other within about 13 ns at tt and 16 ns at ss (the phases bench holds reset
* until 7.5 ns, so its first used edge comes after that). With 100 kOhm they
* still differed by 0.8 ps at 17 ns (tt); with 30/15 kOhm they settled in about
* 11 ns at ss, but the ring ran 3% faster (the feedback lowers the load the ring
* sees below the coupling path's capacitance) and the four took about 0.15 mW more.
* Output stage (pre-driver 3/3, driver 6/3): the selector's multiplexers load
* and kick the phase they pass (MUX1 steps off a phase on clk_sw's fall, shortly
* before that phase rises again at 800 MHz), so the used edges' delay depends on
* the selector's state; a 4/2 driver from a 2/2 pre-driver gives 9.1 ps
* of spacing error at 800 MHz, tt, without mismatch (0.07 ps at 400 MHz, where the
* step comes long before the edge); 6/3 from 3/3 takes most of it, 8/4 from
* 4/4 a little more (2.5 ps) for 0.5 mW more.
* Input load: the coupling MiM in series with the first inverter's gate, with
* the feedback, plus 6.1 fF of MiM to vss; unlike the first cut's pair gate
* (about 10 fF) it depends on frequency and corner. With 14.6 fF of MiM (the
* ring + buffers at tt, band 5, 0.93 V then ran as with the first cut: 808.7
* against 804.4 MHz) the ring bench's fastest band's top at ss fell from 940 to
* 868 MHz (tt 1236 -> 1193, ff 1583 -> 1576) and the slowest band's bottom rose
* (tt 267 -> 283, ss 203 -> 209, ff 346 -> 374): the bank's span fell from 4.63
* to 4.16-4.21. Without any, the ring at that point ran 8% faster (872.8 MHz),
* which would take the ff bottom to about 385 MHz; 6.1 fF shares the span
* between the ss top (which the drawn ring will need) and the ff bottom
* (benches/ring.py; figures in docs/ring_bank.md). The output stage and keepers
* reach the input only through the self-bias loops: the ring at band 6, tt, vdd/2
* runs 0.5% slower with them than with 0.42 um keepers and a 4/2 output (782.3
* against 786.5 MHz, the phases bench's ring deck).
* Power for four at 800 MHz, tt (scratch: ring core of the phases bench, band 6,
* 0.9656 V, each phase with 15 fF + 4.5 fF of wire + outbuf_load): 3.66 mW; the
* 3/3 and 6/3 output stages and the keepers take 0.87 mW of it more than 2/2 and
* 4/2 stages with 0.42 um keepers.
* The first inverters idle near their trip point and conduct through part of
* each cycle.
* Figures (benches/phases.py, schematic in pll_core, 2026-12-23, ring at 800 / 400 MHz):
* spacing error without mismatch 4.90 / 0.57 ps tt, 3.60 / 0.12 ss, 0.24 / 0.10 ff; 30
* mismatch samples at tt (seeds 1..30): worst 9.36 / 13.95 ps, mean 5.52 / 7.72; six samples
* over 10 ps at 400 MHz, where the ring's own mismatch alone (an ideal follower of the mean
* of both sides) exceeds 10 ps in three of them (docs/failures.md). Delay ring crossing ->
* rising phase at the used edge: 170-175 / 21 ps tt, 231-234 / 154 ss, 89-90 / -179 ff
* (the phase follows the ring's single-ended centres, which lead the differential crossing
* at 400 MHz).
* Devices: 1.8 V core fets; nfet_01v8_lvt for every NMOS (no geometry factor in
* its threshold spread, unlike nfet_01v8 at small sizes), pfet_01v8 for PMOS.
* Junctions and wires (schematic estimates until drawn): every fet carries its drain
* and source areas, ad = as = 0.29 w and pd = ps = 2 (w + 0.29) for an end diffusion;
* a diffusion shared inside a stack is split, 0.145 w and w + 0.29 to each device.
* Each internal net that reaches a gate, a sub-block's pin or a passive carries
* 0.4 fF a connection (cw_*, about 4 um of metal 1 a connection).
.subckt phasebuf vdd vss inp inn outp outn
* --- side a: inp -> outp
XCa inp xa sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ coupling, about 133 fF: several times the first inverter's gate, so the ring's swing reaches xa with little loss
XRa ya xa vss sky130_fd_pr__res_high_po w=0.35 l=45 $ self-bias of the first inverter, about 45 kOhm (see above)
XP1a ya xa vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ first inverter: wide, short; its trip point is its bias, so only its gain and edge shape matter
XN1a ya xa vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ first inverter n: lvt (nfet_01v8 3 x 0.15 alone gave 1.2 ps of spacing sigma), l = 0.3 for area and less crowbar current
XDa ya ua sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ coupling into the second inverter, about 64 fF
XSa za ua vss sky130_fd_pr__res_high_po w=0.35 l=20 $ self-bias of the second inverter, about 20 kOhm
XP2a za ua vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second inverter: at its own trip point, so its mismatch is divided by the first's gain
XN2a za ua vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ second inverter n
XP3a wa za vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ pre-driver: drives the 6/3 output inverter with a steep edge
XN3a wa za vss vss sky130_fd_pr__nfet_01v8_lvt w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ pre-driver n
XP4a outp wa vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ output driver: against the selector's changing load and MUX1's kick (see above)
XN4a outp wa vss vss sky130_fd_pr__nfet_01v8_lvt w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ output driver n
XLA inp vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 $ 6.1 fF of load: the ring's span shared between the ss top and the ff bottom (see above)
* --- side b: inn -> outn, matched to side a
XCb inn xb sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ coupling, as XCa
XRb yb xb vss sky130_fd_pr__res_high_po w=0.35 l=45 $ self-bias, as XRa
XP1b yb xb vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ first inverter, as XP1a
XN1b yb xb vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ first inverter n, as XN1a
XDb yb ub sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ coupling, as XDa
XSb zb ub vss sky130_fd_pr__res_high_po w=0.35 l=20 $ self-bias, as XSa
XP2b zb ub vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second inverter, as XP2a
XN2b zb ub vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ second inverter n, as XN2a
XP3b wb zb vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ pre-driver, as XP3a
XN3b wb zb vss vss sky130_fd_pr__nfet_01v8_lvt w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ pre-driver n, as XN3a
XP4b outn wb vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ output driver, as XP4a
XN4b outn wb vss vss sky130_fd_pr__nfet_01v8_lvt w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ output driver n, as XN4a
XLB inn vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 $ load, as XLA
* --- cross-coupled pair on the second inverters' outputs: complementary
* outputs, each edge a mean of the two sides (see above)
XKAP zb za vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ keeper za -> zb: about as strong as the second inverter, so zb moves with the mean of both sides
XKAN zb za vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ keeper n
XKBP za zb vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ keeper zb -> za, as XKAP
XKBN za zb vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ keeper n, as XKAN
* estimated wire loads (0.4 fF a connection)
cw_ua ua vss 1.6f $ wire load estimate, 4 connections
cw_ub ub vss 1.6f $ wire load estimate, 4 connections
cw_wa wa vss 1.6f $ wire load estimate, 4 connections
cw_wb wb vss 1.6f $ wire load estimate, 4 connections
cw_xa xa vss 1.6f $ wire load estimate, 4 connections
cw_xb xb vss 1.6f $ wire load estimate, 4 connections
cw_ya ya vss 1.6f $ wire load estimate, 4 connections
cw_yb yb vss 1.6f $ wire load estimate, 4 connections
cw_za za vss 3.6f $ wire load estimate, 9 connections
cw_zb zb vss 3.6f $ wire load estimate, 9 connections
.ends phasebuf
