* replica: bias of drumbeat-ring's oscillator. Ports as the architecture's Leaf
* blocks table. It gives the ring's loads their gate voltage vbp and the ring's
* tails their gate voltage vbn.
*
* vbn: an nfet diode (1/10 of a ring tail) carries a fixed current from ib plus
* a part set by vctrl. vctrl drives a complementary pair of degenerated
* followers: the nfet one conducts more as vctrl rises, the pfet one less, and
* the difference (added to and taken from the diode) is monotonic and rises with
* vctrl over the whole 0.45 V .. vdd-0.45 V window, so a higher vctrl gives more
* tail current and a faster ring (positive Kvco; the design review's F2: vctrl
* never drives the loads, which stay on). The trim is about +-10% of the tail.
*
* vbp: a quarter-size replica of one ring stage's conducting half (same vbn,
* input gate at vdd) has its output rn held at vdd - VSW by an OTA that moves
* vbp; VSW = 10 uA * R_sw (on-cell high-poly resistor, about 62 kOhm). The OTA's
* non-inverting input is rn: rn low -> vbp down -> loads stronger -> rn up.
* Dominant pole at vbp (the MiM to vdd plus the ring's load gates).
* Power: about 0.21 mA from vdd, 0.38 mW at 1.8 V (tt; 0.40 mW at ff).
* Junctions and wires (schematic estimates until drawn): every fet carries its drain
* and source areas, ad = as = 0.29 w and pd = ps = 2 (w + 0.29) for an end diffusion;
* a diffusion shared inside a stack is split, 0.145 w and w + 0.29 to each device.
* Each internal net that reaches a gate, a sub-block's pin or a passive carries
* 0.4 fF a connection (cw_*, about 4 um of metal 1 a connection).
.subckt replica vdd vss vctrl ib vbp vbn
* --- current from the bias: ib sinks 10 uA out of this diode
xmp0 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ diode for ib, 10 uA (same size as the bias's pmos)
xmp1 nb ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA into the nmos diode
xmn0 nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nmos diode, 10 uA
* --- swing reference: vr = vdd - 10 uA * R_sw
xmn1 vr nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA through R_sw
xrsw vdd vr vss sky130_fd_pr__res_high_po w=0.35 l=61.5 $ R_sw about 62 kOhm: VSW 0.60 V tt (0.74 ss, 0.52 ff: it follows the poly)
* --- vbn: fixed part
xmpf vbn ib vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=1 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ fixed part, 4.5 x 10 uA = 45 uA
xmnd vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vbn diode: 1/10 of a ring tail (w=20 l=0.3)
* --- vbn: vctrl part, nfet follower (adds current as vctrl rises)
xmgn dgn vctrl sgn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ follower, lvt: conducts from vctrl of about 0.45 V
xrgn sgn vss vss sky130_fd_pr__res_high_po w=0.35 l=46 $ degeneration, about 46 kOhm: about 20 uA at vctrl = 1.35 V
xmgnd dgn dgn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode, lvt for the follower's headroom
xmgnm vbn dgn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1/2 of the follower's current into vbn
* --- vbn: vctrl part, pfet follower (takes current away as vctrl falls)
xmgp dgp vctrl sgp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ follower, lvt: conducts up to vctrl of about vdd-0.45 V
xrgp vdd sgp vss sky130_fd_pr__res_high_po w=0.35 l=46 $ degeneration, about 46 kOhm
xmgpd dgp dgp vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode, lvt for the follower's headroom
xmgpm vbn dgp vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/2 of the follower's current out of vbn
* --- replica half stage, 1/4 of a ring stage (w 5/20/10 -> 1.25/5/2.5)
xmri rn vdd rt vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=0.15 ad=0.3625 as=0.1812 pd=3.08 ps=1.54 $ input device, fully on (gate at the high level)
xmrt rt vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=0.725 as=1.45 pd=5.29 ps=10.58 $ tail, 1/4 of the ring's
xmrd rn rn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ load diode
xmrb rn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ load bias device
* --- OTA: nfet pair (inputs near 1.2 V), pfet mirror, 20 uA tail
xma1 da rn ta vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ + input (mirror side)
xma2 vbp vr ta vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ - input (output side)
xma3 da da vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror diode
xma4 vbp da vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror output
xmat ta nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail, 2 x 10 uA
xcc vbp vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF: dominant pole, and holds vbp against the ring's kicks
* estimated wire loads (0.4 fF a connection)
cw_da da vss 1.6f $ wire load estimate, 4 connections
cw_dgn dgn vss 1.6f $ wire load estimate, 4 connections
cw_dgp dgp vss 1.6f $ wire load estimate, 4 connections
cw_nb nb vss 2f $ wire load estimate, 5 connections
cw_rn rn vss 2f $ wire load estimate, 5 connections
cw_sgn sgn vss 0.8f $ wire load estimate, 2 connections
cw_sgp sgp vss 0.8f $ wire load estimate, 2 connections
cw_vr vr vss 1.2f $ wire load estimate, 3 connections
.ends replica
