* cp: cascode charge pump with a 4-bit current DAC. drumbeat-ring, the
* architecture, section Leaf blocks: ports vdd vss up upb dn dnb i0 i1 i2 i3 ib en out.
*
* Icp = 12.5 uA x (code + 1), code = i3..i0: unit = 5 source fingers of 2.5 uA.
* Up: vdd - PMOS sources (gate vbp, per bit) - code switches (bit AND en) -
*     PMOS cascode (gate vcp) - node pc - steering pair: to out (up = 1) or
*     to vbuf (up = 0).
* Dn: the mirror image (NMOS), node nc steered to out (dn = 1) or vbuf.
* Current steering after the cascodes: sources and cascodes stay on, so their
* nodes never move and nothing is shared with out at a switch edge (a first
* cut with the switches between sources and cascodes lost 7-14 fC a cycle to
* the cascodes' floating source nodes: 70-140 ps of static offset, 2026-12-20).
* vbuf is held at out (= vctrl) by a unity-gain buffer (rail-to-rail input:
* an NMOS-input and a PMOS-input OTA into one node), so pc and nc sit at
* vctrl in both states. When both sides dump, up's current flows through vbuf
* into dn: the pump draws Icp from vdd, not 2 Icp.
* Switches are CMOS pass gates of low-Vt devices (both pairs of complements
* used): on over the whole window 0.45 V .. vdd-0.45 V.
* Reference: the bias block sinks 10 uA out of ib. ib is the drain of the PMOS
* diode stack (source 4 fingers, on code-switch replica, cascode; gate vbp = ib,
* a wide-swing cascode mirror): every PMOS source runs at the same Vds as in
* the outputs. A 4x copy of the same stack feeds an NMOS diode stack of the same
* form (vbn).
* Cascode gates: vcn = Vgs of a cascode-finger diode + 5 uA x 43 kOhm, and vcp
* the same from vdd, so each source keeps about 0.2 V of Vds (saturated) and the
* output stays in saturation over the window.
* en = 0: every code switch off (both sides): out floats (off devices only).
* Source fingers: PMOS w=4 l=1 and NMOS w=2 l=1, 2.5 uA each in moderate
* inversion (long: output resistance and matching).
* Every multi-finger device carries mult = m: the kit's mismatch term is scaled
* by 1/sqrt(l w mult), and ngspice's m alone leaves mult at 1, which would give
* an m-finger device the mismatch of a single finger.

* Junctions and wires (schematic estimates until drawn): every fet carries its drain
* and source areas, ad = as = 0.29 w and pd = ps = 2 (w + 0.29) for an end diffusion;
* a diffusion shared inside a stack is split, 0.145 w and w + 0.29 to each device.
* Each internal net that reaches a gate, a sub-block's pin or a passive carries
* 0.4 fF a connection (cw_*, about 4 um of metal 1 a connection).
.subckt cp vdd vss up upb dn dnb i0 i1 i2 i3 ib en out
* --- code logic: eX = bit AND en (NMOS gates), ebX = NAND (PMOS gates)
xl0 vdd vss i0 en eb0 e0 cp_and
xl1 vdd vss i1 en eb1 e1 cp_and
xl2 vdd vss i2 en eb2 e2 cp_and
xl3 vdd vss i3 en eb3 e3 cp_and
xlb vdd vss vdd en ebb eb cp_and   $ the always-on unit (code + 1), gated by en only
* --- reference stack from ib (10 uA): wide-swing PMOS diode
XPr  pr1 ib  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=4 mult=4 ad=0.58 as=1.16 pd=4.29 ps=8.58 $ 4 source fingers = 10 uA
XPrs pr2 vss pr1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=4 mult=4 ad=0.145 as=0.145 pd=1.29 ps=1.29 $ replica of the code switch (on)
XPrc ib  vcp pr2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=2 mult=2 ad=1.16 as=0.58 pd=8.58 ps=4.29 $ cascode, 5 uA/finger as the output at code 7
* --- NMOS reference: 40 uA from a PMOS stack copy (4x the reference) into an
* NMOS wide-swing diode. XPr's own error is common to up and dn; the copy and the
* NMOS diode set dn against up, so each has 16 fingers (with 4, a mismatch sample
* put dn 7% under up; with 16 and the 40 uA buffer, three samples' offsets of -56,
* +52, +43 ps became -11, +24, +16 ps: pump bench, tt, 2026-12-21, no junction areas).
XPn  pn1 ib  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=16 mult=16 ad=0.58 as=1.16 pd=4.29 ps=8.58 $ copy of the reference stack, 16 fingers: 40 uA
XPns pn2 vss pn1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=16 mult=16 ad=0.145 as=0.145 pd=1.29 ps=1.29 $ code switch replica
XPnc vbn vcp pn2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=8 mult=8 ad=1.16 as=0.58 pd=8.58 ps=4.29 $ cascode, 5 uA/finger
XNnc vbn vcn nn2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=8 mult=8 ad=0.58 as=0.29 pd=4.58 ps=2.29 $ NMOS cascode, 5 uA/finger as the output at code 7
XNns nn2 vdd nn1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=16 mult=16 ad=0.0725 as=0.0725 pd=0.79 ps=0.79 $ code switch replica
XNn  nn1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=16 mult=16 ad=0.29 as=0.58 pd=2.29 ps=4.58 $ 16 NMOS source fingers = 40 uA, gate vbn = drain of the stack
* --- cascode gate voltages (5 uA each)
XPa  vcn ib  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA into the vcn diode
XNa  vcn vcn na1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode-finger diode at 5 uA: Vgs of the cascodes
XRa  na1 vss vss sky130_fd_pr__res_high_po w=0.35 l=42       $ 43 kOhm: ~0.2 V of source headroom
XRb  vdd pb1 vss sky130_fd_pr__res_high_po w=0.35 l=42       $ 43 kOhm, same for the PMOS side
XPb  vcp vcp pb1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PMOS cascode-finger diode
XNb  vcp vcn nb1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies the vcn branch current (5 uA)
XRc  nb1 vss vss sky130_fd_pr__res_high_po w=0.35 l=42       $ same degeneration as the vcn branch
* --- up side: sources and code switches (fingers: base 5, i0 5, i1 10, i2 20, i3 40)
XPsb ps_b ib   vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=5 mult=5 ad=0.58 as=1.16 pd=4.29 ps=8.58 $ base unit 12.5 uA
XPeb pa   ebb  ps_b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=5 mult=5 ad=0.29 as=0.145 pd=2.58 ps=1.29 $ switch, 1 um per finger
XPs0 ps_0 ib   vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=5 mult=5 ad=0.58 as=1.16 pd=4.29 ps=8.58 $ i0: 12.5 uA
XPe0 pa   eb0  ps_0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=5 mult=5 ad=0.29 as=0.145 pd=2.58 ps=1.29 $ code switch, 1 um per finger (static gate)
XPs1 ps_1 ib   vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=10 mult=10 ad=0.58 as=1.16 pd=4.29 ps=8.58 $ i1: 25 uA
XPe1 pa   eb1  ps_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=10 mult=10 ad=0.29 as=0.145 pd=2.58 ps=1.29 $ code switch, 1 um per finger (static gate)
XPs2 ps_2 ib   vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=20 mult=20 ad=0.58 as=1.16 pd=4.29 ps=8.58 $ i2: 50 uA
XPe2 pa   eb2  ps_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=20 mult=20 ad=0.29 as=0.145 pd=2.58 ps=1.29 $ code switch, 1 um per finger (static gate)
XPs3 ps_3 ib   vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=40 mult=40 ad=0.58 as=1.16 pd=4.29 ps=8.58 $ i3: 100 uA
XPe3 pa   eb3  ps_3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=40 mult=40 ad=0.29 as=0.145 pd=2.58 ps=1.29 $ code switch, 1 um per finger (static gate)
XPc  pc   vcp  pa   vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=20 mult=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output cascode, 5 uA/finger at code 7
* up steering: pass gates pc -> out (up = 1) and pc -> vbuf (up = 0)
XSu1 out  upb pc vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ up pass gate, p half (low Vt: on at 0.45 V)
XSu2 out  up  pc vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ up pass gate, n half (on at vdd-0.45)
XSu3 vbuf up  pc vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ dump pass gate, as the up one
XSu4 vbuf upb pc vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ dump pass gate
* --- dn side
XNsb ns_b vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=5 mult=5 ad=0.29 as=0.58 pd=2.29 ps=4.58 $ base unit 12.5 uA
XNeb na   eb  ns_b vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=5 mult=5 ad=0.145 as=0.0725 pd=1.58 ps=0.79 $ switch, 0.5 um per finger
XNs0 ns_0 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=5 mult=5 ad=0.29 as=0.58 pd=2.29 ps=4.58 $ i0
XNe0 na   e0  ns_0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=5 mult=5 ad=0.145 as=0.0725 pd=1.58 ps=0.79 $ code switch, 0.5 um per finger (static gate)
XNs1 ns_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=10 mult=10 ad=0.29 as=0.58 pd=2.29 ps=4.58 $ i1
XNe1 na   e1  ns_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=10 mult=10 ad=0.145 as=0.0725 pd=1.58 ps=0.79 $ code switch, 0.5 um per finger (static gate)
XNs2 ns_2 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=20 mult=20 ad=0.29 as=0.58 pd=2.29 ps=4.58 $ i2
XNe2 na   e2  ns_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=20 mult=20 ad=0.145 as=0.0725 pd=1.58 ps=0.79 $ code switch, 0.5 um per finger (static gate)
XNs3 ns_3 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=40 mult=40 ad=0.29 as=0.58 pd=2.29 ps=4.58 $ i3
XNe3 na   e3  ns_3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=40 mult=40 ad=0.145 as=0.0725 pd=1.58 ps=0.79 $ code switch, 0.5 um per finger (static gate)
XNc  nc   vcn na   vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=20 mult=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output cascode
* dn steering: nc -> out (dn = 1) or nc -> vbuf (dn = 0)
XSd1 out  dn  nc vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ dn pass gate, n half
XSd2 out  dnb nc vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ dn pass gate, p half
XSd3 vbuf dnb nc vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ dump pass gate
XSd4 vbuf dn  nc vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ dump pass gate
* --- vbuf = out: unity-gain buffer, NMOS-input and PMOS-input OTAs in parallel
* (each 40 uA; the input pairs of low-Vt devices, together 0 .. vdd of input).
* It carries the up/dn imbalance whenever both sides dump (up's current flows
* through vbuf into dn), and whatever vbuf then stands off out comes back as
* charge at every switch edge (pc and nc move between vbuf and out): its output
* impedance, 1/(gm_n + gm_p), sets the static error under mismatch. At 10 uA a
* side (about 5 kOhm) a mismatch sample's 4.6 uA imbalance put vbuf 24 mV off
* out, and the zero-charge offset at -56 ps (pump bench, tt, 2026-12-21, before the
* junction areas): 40 uA a side.
XBn1 bd1  out  bt1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ n pair, + input (low Vt: works down to ~0.5 V); 4 fingers: gm, matching
XBn2 vbuf vbuf bt1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ n pair, - input = output
XBn3 bd1  bd1  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load, diode (low Vt: keeps bd1 high, input range to ~1.6 V)
XBn4 vbuf bd1  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load
XBn5 bt1  vbn  vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=16 mult=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail 40 uA (16 source fingers)
XBp1 bd2  out  bt2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ p pair, + input (works up to vdd); 4 fingers
XBp2 vbuf vbuf bt2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ p pair, - input = output
XBp3 bd2  bd2  vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load, diode
XBp4 vbuf bd2  vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
XBp5 bt2  ib   vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=16 mult=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail 40 uA
XBc  vbuf vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22            $ 1 pF: holds vbuf through a short one-sided pulse
* estimated wire loads (0.4 fF a connection)
cw_bd1 bd1 vss 1.6f $ wire load estimate, 4 connections
cw_bd2 bd2 vss 1.6f $ wire load estimate, 4 connections
cw_e0 e0 vss 0.8f $ wire load estimate, 2 connections
cw_e1 e1 vss 0.8f $ wire load estimate, 2 connections
cw_e2 e2 vss 0.8f $ wire load estimate, 2 connections
cw_e3 e3 vss 0.8f $ wire load estimate, 2 connections
cw_eb eb vss 0.8f $ wire load estimate, 2 connections
cw_eb0 eb0 vss 0.8f $ wire load estimate, 2 connections
cw_eb1 eb1 vss 0.8f $ wire load estimate, 2 connections
cw_eb2 eb2 vss 0.8f $ wire load estimate, 2 connections
cw_eb3 eb3 vss 0.8f $ wire load estimate, 2 connections
cw_ebb ebb vss 0.8f $ wire load estimate, 2 connections
cw_na1 na1 vss 0.8f $ wire load estimate, 2 connections
cw_nb1 nb1 vss 0.8f $ wire load estimate, 2 connections
cw_pb1 pb1 vss 0.8f $ wire load estimate, 2 connections
cw_vbn vbn vss 3.6f $ wire load estimate, 9 connections
cw_vbuf vbuf vss 4.4f $ wire load estimate, 11 connections
cw_vcn vcn vss 2.4f $ wire load estimate, 6 connections
cw_vcp vcp vss 2.4f $ wire load estimate, 6 connections
.ends cp

* eb = NAND(a, b), e = AND(a, b): code switch gates.
.subckt cp_and vdd vss a b eb e
XM1 eb a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2, static control: small
XM2 eb b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2
XM3 eb a m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ NAND2 stack
XM4 m1 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ NAND2 stack
XM5 e eb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
XM6 e eb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ inverter
.ends cp_and
