* ring: four differential stages of drumbeat-ring's oscillator, with a 5-bit
* binary capacitor bank on each of the eight outputs (bit = 1 adds capacitance,
* so a higher code is slower). Ports as the architecture's Leaf blocks table.
*
* Stage i takes stage i-1's outputs straight (o(i)p follows o(i-1)p, T/8 later);
* stage 0 takes stage 3's outputs crossed (o0p follows o3n), which makes the
* ring invert once: o0p,o1p,o2p,o3p,o0n,o1n,o2n,o3n are ph0..ph7, lagging in order.
*
* Each stage: nfet_01v8_lvt input pair, symmetric loads (a diode-connected
* pfet_01v8_lvt in parallel with an equal pfet_01v8_lvt whose gate is vbp, from
* the replica), nfet_01v8 tail at twice the minimum length biased by vbn. The
* replica holds the low level at vdd - VSW, so the swing is fixed and the loads
* are always on; vctrl trims only part of the tail current (light starving).
*
* Wire load (plain C elements, NOT devices): they stand for the routing that a
* drawn ring will have, until the layout is extracted: 40 fF on each output
* (about 300 um of routing to the next stage, the bank and the phase buffer),
* 5 fF on each tail, 20 fF on vbp and on vbn. With them the schematic runs at
* about 0.72 of the bare schematic at code 0 and 0.92 at code 31 (tt, vctrl at
* vdd/2, loaded by the four phase buffers: scratch deck, 2026-12-22),
* where the bank dominates (the architecture: an extracted ring runs at 0.45 to
* 0.8 of its bare schematic; the bare schematic here already has its junctions
* from ad/as/pd/ps).
* Remove them when the layout key is set.
*
* Bank plates (design review R1): an off bit's bottom plate is tied to its own
* output node by a small pfet whose gate is the bit, so it sits at the node's DC
* level and follows the node; it never floats, never dips below ground, and the
* frequency does not depend on how the ring started (docs/ring_bank.md).
.subckt ring vdd vss vbp vbn b0 b1 b2 b3 b4 o0p o0n o1p o1n o2p o2n o3p o3n
* stage 0 is fed crossed (inp = o3n, inn = o3p): the ring's one inversion
xs0 vdd vss o3n o3p o0p o0n vbp vbn b0 b1 b2 b3 b4 ring_stage
xs1 vdd vss o0p o0n o1p o1n vbp vbn b0 b1 b2 b3 b4 ring_stage
xs2 vdd vss o1p o1n o2p o2n vbp vbn b0 b1 b2 b3 b4 ring_stage
xs3 vdd vss o2p o2n o3p o3n vbp vbn b0 b1 b2 b3 b4 ring_stage
* wire load on the bias nets that run along the four stages (about 150 um each)
cwvbp vbp vss 20f $ wire load, vbp distribution
cwvbn vbn vss 20f $ wire load, vbn distribution
.ends ring


* One differential stage with its two banks. outn falls when inp rises, so the
* stage is non-inverting from (inp,inn) to (outp,outn).
.subckt ring_stage vdd vss inp inn outp outn vbp vbn b0 b1 b2 b3 b4
* input pair: lvt for speed at gate levels of vdd-VSW .. vdd (about 1.2 .. 1.75 V at tt);
* minimum length, 5 um carries the whole tail at a few hundred mV of overdrive
xmi1 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ input, inp side
xmi2 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ input, inn side
* tail: 2x minimum length for flicker and output resistance; 10:1 of the replica's vbn diode
xmt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ tail current source
* symmetric loads: pfet_01v8_lvt (|Vt| about 0.45 V, so the diode conducts at a
* swing of about 0.6 V); l = 0.35 is the lvt pfet's minimum length, 2.3x the
* core minimum; diode and vbp device equal, as a symmetric load needs
xml1 outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ load diode, outn
xml2 outn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ load bias device, outn
xml3 outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ load diode, outp
xml4 outp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ load bias device, outp
xbkp outp vss vdd b0 b1 b2 b3 b4 ring_bank
xbkn outn vss vdd b0 b1 b2 b3 b4 ring_bank
* wire load: output wire to the bank, the next stage and the phase buffer (about
* 300 um of metal 1-3 with its fringe), and the tail's source wiring
cwop outp vss 40f $ wire load, outp
cwon outn vss 40f $ wire load, outn
cwt tail vss 5f $ wire load, tail node
.ends ring_stage


* 5-bit binary bank on one output node (bit = 1 adds capacitance: a higher code
* is slower). Bit i is a MiM capacitor (sky130_fd_pr__cap_mim_m3_1, top plate on
* the output) whose bottom plate m_i an nfet_01v8 switch grounds when b_i = 1.
* The kit's MiM is 2 fF/um^2 on (w + 0.15 um)(l + 0.15 um) at tt (+-0.1 um and
* about +-11% at the high and low cap corners), so the drawn sides carry the
* 0.15 um edge: bits 1-4 are 2^i x 12.2 fF at tt; bit 0 is 11.8 fF, 3% under the
* unit, which evens the two largest steps (bands 0/1 and 1/2 overlap 6.89% and
* 6.71% at ss). The unit is about 8% of the node's capacitance at code 0, so the
* first step is 8.2% in frequency at ss against a band that vctrl tunes over
* +-7.5% there (adjacent bands overlap >= 6.7% at ss, 13.5% at tt, 20% at ff:
* benches/ring.py), and the 31 codes span 4.6:1 at every corner (at least
* 2 x the ff/ss speed ratio x 1.15 = 2 x 1.86 x 1.15 = 4.29: the architecture's
* F3 fix). Switch widths scale with the bit (R_on * C about 15 ps, against a
* period of 0.6 ns or more). Figures with the phase buffers of 2026-12-20 on the
* outputs (their input pair sets the ring's load).
* Each bit has a holder: a minimum pfet_01v8 from the output to m_i, gate = b_i.
* With b_i = 0 it is on (|Vgs| = the node's level, about 1.0-1.9 V) and ties the
* off plate to the node: the plate sits at the node's DC level (vdd - VSW/2) and
* swings with it, the off switch's drain stays reverse biased and never conducts,
* and only the holder's and the switch's junctions (about 1-2 fF) reach the node.
* With b_i = 1 its gate is at vdd and both ends at or below vdd: off. An off
* plate settles within R_on * C_mim, under 5 ns for bit 4 at ss; after a bit
* switches the ring is within 0.05% of its new frequency in at most 13 ns
* (benches/ring.py, plate_settle_ns).
.subckt ring_bank o vss vdd b0 b1 b2 b3 b4
xc0 o m0 sky130_fd_pr__cap_mim_m3_1 w=2.28 l=2.28 $ bit 0: 11.8 fF (3% under the unit, see above)
xs0 m0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.85 l=0.15 ad=0.2465 as=0.2465 pd=2.28 ps=2.28 $ bit 0 switch, 1x
xh0 m0 b0 o vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 0 holder: minimum, its junctions are all it adds
xc1 o m1 sky130_fd_pr__cap_mim_m3_1 w=3.34 l=3.34 $ bit 1: 24.4 fF
xs1 m1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ bit 1 switch, 2x
xh1 m1 b1 o vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 1 holder
xc2 o m2 sky130_fd_pr__cap_mim_m3_1 w=4.79 l=4.79 $ bit 2: 48.8 fF
xs2 m2 b2 vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ bit 2 switch, 4x
xh2 m2 b2 o vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 2 holder
xc3 o m3 sky130_fd_pr__cap_mim_m3_1 w=6.84 l=6.84 $ bit 3: 97.6 fF
xs3 m3 b3 vss vss sky130_fd_pr__nfet_01v8 w=6.8 l=0.15 ad=1.972 as=1.972 pd=14.18 ps=14.18 $ bit 3 switch, 8x
xh3 m3 b3 o vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 3 holder
xc4 o m4 sky130_fd_pr__cap_mim_m3_1 w=9.73 l=9.73 $ bit 4: 195 fF
xs4 m4 b4 vss vss sky130_fd_pr__nfet_01v8 w=13.6 l=0.15 ad=3.944 as=3.944 pd=27.78 ps=27.78 $ bit 4 switch, 16x
xh4 m4 b4 o vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 4 holder: R_on * 195 fF under 5 ns at ss
xcpad o vss sky130_fd_pr__cap_mim_m3_1 w=3.54 l=3.53 $ fixed 27 fF: the fastest band's top 940 MHz at ss (1237 tt) at this power; the first knob to give back to the drawn ring's wiring
.ends ring_bank
