* selector: glitch-free phase selector of the phase-switching divider.
* The architecture, section "The phase-switching divider"; the design review,
* F1 and R3; the 2013 source paper ("121.15 MHz frequency synthesizers using a
* multi-phase DLL-based phase selector and a fractional-N PLL", section II and
* figure 3).
*
* ph0..ph7 lag in order by T/8. MUX0 passes ph(p) as clk_sw; the look-ahead MUX1
* passes ph(p+1). g = clk_sw AND MUX1 AND advance.
* - MUX0's register (3 flops) loads MUX1's register on g's RISING edge, i.e. when
*   ph(p+1) has risen while ph(p) is still high (overlap 3T/8): clk_sw moves to
*   ph(p+1) while both are high, so no edge is made or lost; that period grows
*   by T/8 (design review F1: the two registers never share a pointer).
* - MUX1's register (3 flops) loads gray(MUX0 + 1), computed from MUX0's
*   register, on EVERY falling edge of clk_sw (design review R3). clk_sw is low
*   then, so the glitch MUX1 may make is masked by the AND. In steady state it
*   reloads the value it holds; after an advance it steps to the new MUX0 + 1.
*   So MUX1 = MUX0 + 1 from the first falling edge of clk_sw on, whatever pair
*   of states the registers woke up in: no pair survives a ring period. (The
*   first cut stepped MUX1 to its own successor on g's falling edge; with MUX1
*   four phases ahead, y1 = !y0, g never fired and the pair lasted for good:
*   every k divided by N.)
* - advance = (sequencer count != 0). The sequencer is a 3-bit down counter
*   clocked on clk_sw's FALLING edge: where tc = 1 it loads k (k2 k1 k0),
*   otherwise it counts down to 0 and stays. advance is therefore high for the
*   first k clk_sw periods after tc, and each division cycle is (N + k/8) T.
*
* State coding: both registers hold the phase index in 3-bit GRAY code. MUX0's
* drives a binary tree of transmission-gate 2:1 multiplexers directly (no
* decoder): a step p -> p+1 changes exactly one select bit, so exactly one tree
* switch moves, between two subtrees that carry ph(p) and ph(p+1), both high. A
* transmission-gate tree holds its output while a switch moves (no static-1
* hazard as in an AND-OR mux). rstb must be held low after power-up: MUX0's
* dual-slave flops can wake with q = qb, and the divider then stays stopped until
* a reset.
* rstb = 0 (asynchronous): MUX0 = ph0, MUX1 = ph1, sequencer empty (advance = 0).
*
* Flip-flops: static transmission-gate master-slave with asynchronous reset or
* set (NAND/NOR in the loops): MUX0's register may go unclocked for a long time
* (k = 0), so no dynamic storage.
* Devices: 1.8 V core fets, 15 of them low-threshold (nfet_01v8_lvt: MUX0's tree
* and the AND, below), L = 0.15 um throughout (speed at ss).
* Critical path: ph(p+1) -> MUX1's flat TG (y1) -> NAND3 (gb falls) -> slave TG
* p half of MUX0's flop -> skewed inverter -> select line (both lines of the
* changed bit) -> tree switch, done while ph(p) is still high; y0 (the tree's
* rising output, three TGs) is the AND's last input in most advances, and
* advance leads y1 at the first advance of a period. y0's rise is slow at ss and
* -40 C (25-75 % in ~400 ps): the tree's n halves and y0's device in the NAND3 are
* low-threshold fets, so the n halves carry the edge past vdd/2 and the NAND3
* conducts early on its ramp. Schematic, with junction areas and wire loads,
* transistor ring and phase buffers driving (benches/divider.py, 2026-12-23):
* worst ph(p+1) rising -> select line swapped 427 ps, 50 ps before ph(p) falls at
* the phase node (ss, 1.71 V, 125 C, 803 MHz); 443 ps and 24 ps at ss, 1.71 V,
* -40 C (799 MHz), narrowest clk_sw pulse 446 ps there.
* MUX0's outputs see only the tree and one small inverter each (the successor
* logic's copy, R3).
* MUX1's path: clk_sw falling -> ckq -> flop -> m; after an advance the successor
* (a -> gray(a + 1), 180-400 ps at ss) must be in MUX1's masters before
* clk_sw falls, and m must step before y0 rises again (else g may fire on the
* stale y1 before MUX0's flops hold the new code) and be in MUX0's masters
* before g's next rise (their input TGs are 2x minimum for it). Same runs: m
* stepped 367 ps after clk_sw fell and 327 ps before clk_sw rose again (ss,
* 125 C, 803 MHz; 369 / 419 ps at -40 C).
* 468 transistors (15 lvt). Power at 800 MHz, tt, N = 8, k = 3, from driven ideal phases:
* not measured on these sizes (0.30 mW with the successor logic and the flops'
* master TGs at minimum size; scratch run of the f1 deck's stimulus with the
* selector on its own supply).

* ---------------------------------------------------------------- helpers
* inverter; default: small n, 2x p for balanced edges
* Junctions and wires (schematic estimates until drawn): every fet carries its drain
* and source areas, ad = as = 0.29 w and pd = ps = 2 (w + 0.29) for an end diffusion;
* a diffusion shared inside a stack is split, 0.145 w and w + 0.29 to each device.
* Each internal net that reaches a gate, a sub-block's pin or a passive carries
* 0.4 fF a connection (cw_*, about 4 um of metal 1 a connection).
.subckt selector_inv vdd vss a y wn=0.5 wp=1.0
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*(wp)} as={0.29*(wp)} pd={2*(wp)+0.58} ps={2*(wp)+0.58} $ pull-up, 2x n for mobility
XMN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*(wn)} as={0.29*(wn)} pd={2*(wn)+0.58} ps={2*(wn)+0.58} $ pull-down
.ends selector_inv

* NAND2: series n stack widened
.subckt selector_nand2 vdd vss a b y wn=0.84 wp=1.0
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*(wp)} as={0.29*(wp)} pd={2*(wp)+0.58} ps={2*(wp)+0.58} $ parallel pull-up
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*(wp)} as={0.29*(wp)} pd={2*(wp)+0.58} ps={2*(wp)+0.58} $ parallel pull-up
XMNA y a m vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*(wn)} as={0.145*(wn)} pd={2*(wn)+0.58} ps={1*(wn)+0.29} $ series pull-down, 2x
XMNB m b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.145*(wn)} as={0.29*(wn)} pd={1*(wn)+0.29} ps={2*(wn)+0.58} $ series pull-down, 2x
.ends selector_nand2

* NAND3: series n stack; input a is next to the output (latest input there)
.subckt selector_nand3 vdd vss a b c y wn=1.2 wp=1.0
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*(wp)} as={0.29*(wp)} pd={2*(wp)+0.58} ps={2*(wp)+0.58} $ parallel pull-up
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*(wp)} as={0.29*(wp)} pd={2*(wp)+0.58} ps={2*(wp)+0.58} $ parallel pull-up
XMPC y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*(wp)} as={0.29*(wp)} pd={2*(wp)+0.58} ps={2*(wp)+0.58} $ parallel pull-up
XMNA y a m1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*(wn)} as={0.145*(wn)} pd={2*(wn)+0.58} ps={1*(wn)+0.29} $ series pull-down, ~2.5x
XMNB m1 b m2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.145*(wn)} as={0.145*(wn)} pd={1*(wn)+0.29} ps={1*(wn)+0.29} $ series pull-down
XMNC m2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.145*(wn)} as={0.29*(wn)} pd={1*(wn)+0.29} ps={2*(wn)+0.58} $ series pull-down
.ends selector_nand3

* NOR2: series p stack widened
.subckt selector_nor2 vdd vss a b y wn=0.5 wp=2.0
XMPA m a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.145*(wp)} as={0.29*(wp)} pd={1*(wp)+0.29} ps={2*(wp)+0.58} $ series pull-up, 4x n
XMPB y b m vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*(wp)} as={0.145*(wp)} pd={2*(wp)+0.58} ps={1*(wp)+0.29} $ series pull-up
XMNA y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*(wn)} as={0.29*(wn)} pd={2*(wn)+0.58} ps={2*(wn)+0.58} $ parallel pull-down
XMNB y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*(wn)} as={0.29*(wn)} pd={2*(wn)+0.58} ps={2*(wn)+0.58} $ parallel pull-down
.ends selector_nor2

* AOI22: y = !(a1 a2 + b1 b2)
.subckt selector_aoi22 vdd vss a1 a2 b1 b2 y wn=0.64 wp=1.0
XMP1 m a1 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*(wp)} as={0.29*(wp)} pd={2*(wp)+0.58} ps={2*(wp)+0.58} $ 2-high p stack
XMP2 m a2 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*(wp)} as={0.29*(wp)} pd={2*(wp)+0.58} ps={2*(wp)+0.58} $ 2-high p stack
XMP3 y b1 m vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*(wp)} as={0.29*(wp)} pd={2*(wp)+0.58} ps={2*(wp)+0.58} $ 2-high p stack
XMP4 y b2 m vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*(wp)} as={0.29*(wp)} pd={2*(wp)+0.58} ps={2*(wp)+0.58} $ 2-high p stack
XMN1 y a1 na vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*(wn)} as={0.145*(wn)} pd={2*(wn)+0.58} ps={1*(wn)+0.29} $ 2-high n stack
XMN2 na a2 vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.145*(wn)} as={0.29*(wn)} pd={1*(wn)+0.29} ps={2*(wn)+0.58} $ 2-high n stack
XMN3 y b1 nb vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*(wn)} as={0.145*(wn)} pd={2*(wn)+0.58} ps={1*(wn)+0.29} $ 2-high n stack
XMN4 nb b2 vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.145*(wn)} as={0.29*(wn)} pd={1*(wn)+0.29} ps={2*(wn)+0.58} $ 2-high n stack
.ends selector_aoi22

* XOR2 y = a ^ b = !(a b + !a !b); minimum devices (off the fast paths)
.subckt selector_xor2 vdd vss a b y
Xia vdd vss a ab selector_inv wn=0.42 wp=0.64
Xib vdd vss b bb selector_inv wn=0.42 wp=0.64
Xo vdd vss a b ab bb y selector_aoi22
* estimated wire loads (0.4 fF a connection)
cw_ab ab vss 0.8f $ wire load estimate, 2 connections
cw_bb bb vss 0.8f $ wire load estimate, 2 connections
.ends selector_xor2

* XNOR2 y = !(a ^ b) = !(a !b + !a b)
.subckt selector_xnor2 vdd vss a b y
Xia vdd vss a ab selector_inv wn=0.42 wp=0.64
Xib vdd vss b bb selector_inv wn=0.42 wp=0.64
Xo vdd vss a bb ab b y selector_aoi22
* estimated wire loads (0.4 fF a connection)
cw_ab ab vss 0.8f $ wire load estimate, 2 connections
cw_bb bb vss 0.8f $ wire load estimate, 2 connections
.ends selector_xnor2

* 2:1 transmission-gate multiplexer, y = s ? i1 : i0 (s, sb complementary).
* The n halves are low-threshold fets (nfet_01v8_lvt; the kit's bins at L = 0.15
* take w = 0.42, 0.55, 0.64, 0.74, 0.84, 1.0, 1.65, 3.0 ... um): a rising edge
* passes the n half up to vdd - Vt, and with the lvt device that is past vdd/2 at
* ss, -40 C, so the slow p halves only finish the edge.
.subckt selector_mux2 i0 i1 s sb y vdd vss wn=0.84 wp=1.0
XN0 i0 sb y vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*(wn)} as={0.29*(wn)} pd={2*(wn)+0.58} ps={2*(wn)+0.58} $ path 0, n half, lvt (rising edge past vdd/2)
XP0 i0 s y vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*(wp)} as={0.29*(wp)} pd={2*(wp)+0.58} ps={2*(wp)+0.58} $ path 0, p half
XN1 i1 s y vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*(wn)} as={0.29*(wn)} pd={2*(wn)+0.58} ps={2*(wn)+0.58} $ path 1, n half, lvt
XP1 i1 sb y vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*(wp)} as={0.29*(wp)} pd={2*(wp)+0.58} ps={2*(wp)+0.58} $ path 1, p half
.ends selector_mux2

* 8:1 tree in Gray code: code (s2 s1 s0) = gray(p) selects i<p>.
* gray: 0=000 1=001 2=011 3=010 4=110 5=111 6=101 7=100
* Every phase passes three TGs of equal size (matched paths, <= 2 ps budget).
* n halves: lvt bins 0.84 um at the two lower levels, 1.0 um at the output level.
.subckt selector_tree vdd vss i0 i1 i2 i3 i4 i5 i6 i7 s0 s0b s1 s1b s2 s2b y w1=1.0 w2=1.0 w3=1.0
Xa i0 i1 s0 s0b na vdd vss selector_mux2 wn=0.84 wp={1.0*w1}
Xb i3 i2 s0 s0b nb vdd vss selector_mux2 wn=0.84 wp={1.0*w1}
Xc i4 i5 s0 s0b nc vdd vss selector_mux2 wn=0.84 wp={1.0*w1}
Xd i7 i6 s0 s0b nd vdd vss selector_mux2 wn=0.84 wp={1.0*w1}
Xl na nb s1 s1b nl vdd vss selector_mux2 wn=0.84 wp={1.0*w2}
Xr nd nc s1 s1b nr vdd vss selector_mux2 wn=0.84 wp={1.0*w2}
Xy nl nr s2 s2b y vdd vss selector_mux2 wn=1.0 wp={1.0*w3}
* estimated wire loads (0.4 fF a connection)
cw_na na vss 0.8f $ wire load estimate, 2 connections
cw_nb nb vss 0.8f $ wire load estimate, 2 connections
cw_nc nc vss 0.8f $ wire load estimate, 2 connections
cw_nd nd vss 0.8f $ wire load estimate, 2 connections
cw_nl nl vss 0.8f $ wire load estimate, 2 connections
cw_nr nr vss 0.8f $ wire load estimate, 2 connections
.ends selector_tree

* Static master-slave flip-flop, async reset (q = 0 while rb = 0; r = !rb).
* Slave transparent while ck = 1 (ckb = !ck): a positive-edge flop on ck; swap
* ck and ckb for a negative-edge flop. The reset sits in the master's NAND and
* in the slave's keeper, so the fast path ck -> slave TG -> c -> q is one TG and
* one inverter. qb is one inverter after q.
.subckt selector_dffr vdd vss d ck ckb rb q qb
XTMN d ckb a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master input TG, on while ck = 0; 2x minimum: MUX1's setup after an advance
XTMP d ck a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master input TG, p half, as the n half
Xmb vdd vss a rb b selector_nand2 wn=1.26 wp=1.26
Xmf vdd vss b af selector_inv wn=0.42 wp=0.42
XTFN af ck a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper TG, on while ck = 1, minimum
XTFP af ckb a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper TG, p half
XTSN b ck c vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ slave input TG, on while ck = 1: on the critical path, 3x
XTSP b ckb c vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ slave input TG, p half, turns on first (ckb falls first)
Xsq vdd vss c q selector_inv wn=1.2 wp=2.4
Xsf vdd vss q rb cf selector_nand2 wn=0.42 wp=0.42
XTKN cf ckb c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper TG, on while ck = 0, minimum
XTKP cf ck c vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper TG, p half
Xqb vdd vss q qb selector_inv wn=0.84 wp=1.68
* estimated wire loads (0.4 fF a connection)
cw_a a vss 2f $ wire load estimate, 5 connections
cw_af af vss 1.2f $ wire load estimate, 3 connections
cw_b b vss 1.6f $ wire load estimate, 4 connections
cw_c c vss 2f $ wire load estimate, 5 connections
cw_cf cf vss 1.2f $ wire load estimate, 3 connections
.ends selector_dffr

* MUX0's flop: selector_dffr with a second slave that stores the complement, so
* that q and qb (the tree's two select lines) are each one TG and one inverter
* from the clock (with qb one inverter after q, bit 0's heavier qb line swapped
* 60-65 ps after q). The output inverters are skewed high (trip point about
* 1 V): c falling through the slave TG's p half, which gb opens first, already
* switches them, so a select line that rises does not wait for g and the n half
* (design failures: the first dual-slave try, with balanced inverters, gained
* only 23 ps). The master's output inverter (af) feeds slave 2, sized like b's
* NAND2. 30 transistors.
.subckt selector_dffr2 vdd vss d ck ckb rb r q qb
XTMN d ckb a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master input TG, on while ck = 0; 2x minimum: MUX1's step after an advance must be in it before g's next rise
XTMP d ck a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master input TG, p half, as the n half
Xmb vdd vss a rb b selector_nand2 wn=1.26 wp=1.26
Xmf vdd vss b af selector_inv wn=0.84 wp=1.68
XTFN af ck a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper TG, on while ck = 1, minimum
XTFP af ckb a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper TG, p half
XTSN b ck c vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave 1 TG (c = !d), n half: completes c's fall, off the critical path
XTSP b ckb c vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ slave 1 TG, p half: opens first (gb), critical path
Xsq vdd vss c q selector_inv wn=0.84 wp=3.0
Xsf vdd vss q rb cf selector_nand2 wn=0.42 wp=0.42
XTKN cf ckb c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave 1 keeper TG, on while ck = 0, minimum
XTKP cf ck c vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave 1 keeper TG, p half
XTSN2 af ck c2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave 2 TG (c2 = d), n half, as slave 1
XTSP2 af ckb c2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ slave 2 TG, p half, as slave 1
Xsqb vdd vss c2 qb selector_inv wn=0.84 wp=3.0
Xsf2 vdd vss qb r cf2 selector_nor2 wn=0.42 wp=0.84
XTKN2 cf2 ckb c2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave 2 keeper TG, minimum
XTKP2 cf2 ck c2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave 2 keeper TG, p half
* estimated wire loads (0.4 fF a connection)
cw_a a vss 2f $ wire load estimate, 5 connections
cw_af af vss 2f $ wire load estimate, 5 connections
cw_b b vss 1.6f $ wire load estimate, 4 connections
cw_c c vss 2f $ wire load estimate, 5 connections
cw_c2 c2 vss 2f $ wire load estimate, 5 connections
cw_cf cf vss 1.2f $ wire load estimate, 3 connections
cw_cf2 cf2 vss 1.2f $ wire load estimate, 3 connections
.ends selector_dffr2

* Same flop with async set (q = 1 while rb = 0; r = !rb)
.subckt selector_dffs vdd vss d ck ckb r q qb
XTMN d ckb a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master input TG, on while ck = 0; 2x minimum: MUX1's setup after an advance
XTMP d ck a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master input TG, p half, as the n half
Xmb vdd vss a r b selector_nor2 wn=0.5 wp=2.0
Xmf vdd vss b af selector_inv wn=0.42 wp=0.42
XTFN af ck a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper TG, minimum
XTFP af ckb a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper TG, p half
XTSN b ck c vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave input TG, critical path, 2x
XTSP b ckb c vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ slave input TG, p half
Xsq vdd vss c q selector_inv wn=1.2 wp=2.4
Xsf vdd vss q r cf selector_nor2 wn=0.42 wp=0.84
XTKN cf ckb c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper TG, minimum
XTKP cf ck c vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper TG, p half
Xqb vdd vss q qb selector_inv wn=0.84 wp=1.68
* estimated wire loads (0.4 fF a connection)
cw_a a vss 2f $ wire load estimate, 5 connections
cw_af af vss 1.2f $ wire load estimate, 3 connections
cw_b b vss 1.6f $ wire load estimate, 4 connections
cw_c c vss 2f $ wire load estimate, 5 connections
cw_cf cf vss 1.2f $ wire load estimate, 3 connections
.ends selector_dffs

* Flat 8:1 transmission-gate multiplexer for MUX1 (look-ahead), one-hot
* selects from a Gray decoder: one TG between a phase and the output, so the
* rising ph(p+1) reaches the AND in ~40 ps at ss (a 3-level tree took 130 ps).
* Its glitches at a select change fall while clk_sw is low (masked).
.subckt selector_mux8 vdd vss i0 i1 i2 i3 i4 i5 i6 i7 m0 m0b m1 m1b m2 m2b y
* decoder: sb<p> = NAND3 of the Gray literals of p, s<p> = !sb<p>
Xd0 vdd vss m2b m1b m0b sb0 selector_nand3 wn=0.64 wp=0.42
Xd1 vdd vss m2b m1b m0  sb1 selector_nand3 wn=0.64 wp=0.42
Xd2 vdd vss m2b m1  m0  sb2 selector_nand3 wn=0.64 wp=0.42
Xd3 vdd vss m2b m1  m0b sb3 selector_nand3 wn=0.64 wp=0.42
Xd4 vdd vss m2  m1  m0b sb4 selector_nand3 wn=0.64 wp=0.42
Xd5 vdd vss m2  m1  m0  sb5 selector_nand3 wn=0.64 wp=0.42
Xd6 vdd vss m2  m1b m0  sb6 selector_nand3 wn=0.64 wp=0.42
Xd7 vdd vss m2  m1b m0b sb7 selector_nand3 wn=0.64 wp=0.42
Xs0 vdd vss sb0 s0 selector_inv wn=0.42 wp=0.84
Xs1 vdd vss sb1 s1 selector_inv wn=0.42 wp=0.84
Xs2 vdd vss sb2 s2 selector_inv wn=0.42 wp=0.84
Xs3 vdd vss sb3 s3 selector_inv wn=0.42 wp=0.84
Xs4 vdd vss sb4 s4 selector_inv wn=0.42 wp=0.84
Xs5 vdd vss sb5 s5 selector_inv wn=0.42 wp=0.84
Xs6 vdd vss sb6 s6 selector_inv wn=0.42 wp=0.84
Xs7 vdd vss sb7 s7 selector_inv wn=0.42 wp=0.84
XN0 i0 s0 y vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ TG n half; output node carries 8 TGs (~12 fF)
XP0 i0 sb0 y vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ TG p half, passes the rising edge that matters
XN1 i1 s1 y vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ as TG 0
XP1 i1 sb1 y vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as TG 0
XN2 i2 s2 y vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ as TG 0
XP2 i2 sb2 y vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as TG 0
XN3 i3 s3 y vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ as TG 0
XP3 i3 sb3 y vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as TG 0
XN4 i4 s4 y vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ as TG 0
XP4 i4 sb4 y vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as TG 0
XN5 i5 s5 y vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ as TG 0
XP5 i5 sb5 y vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as TG 0
XN6 i6 s6 y vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ as TG 0
XP6 i6 sb6 y vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as TG 0
XN7 i7 s7 y vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ as TG 0
XP7 i7 sb7 y vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as TG 0
* estimated wire loads (0.4 fF a connection)
cw_s0 s0 vss 0.8f $ wire load estimate, 2 connections
cw_s1 s1 vss 0.8f $ wire load estimate, 2 connections
cw_s2 s2 vss 0.8f $ wire load estimate, 2 connections
cw_s3 s3 vss 0.8f $ wire load estimate, 2 connections
cw_s4 s4 vss 0.8f $ wire load estimate, 2 connections
cw_s5 s5 vss 0.8f $ wire load estimate, 2 connections
cw_s6 s6 vss 0.8f $ wire load estimate, 2 connections
cw_s7 s7 vss 0.8f $ wire load estimate, 2 connections
cw_sb0 sb0 vss 1.2f $ wire load estimate, 3 connections
cw_sb1 sb1 vss 1.2f $ wire load estimate, 3 connections
cw_sb2 sb2 vss 1.2f $ wire load estimate, 3 connections
cw_sb3 sb3 vss 1.2f $ wire load estimate, 3 connections
cw_sb4 sb4 vss 1.2f $ wire load estimate, 3 connections
cw_sb5 sb5 vss 1.2f $ wire load estimate, 3 connections
cw_sb6 sb6 vss 1.2f $ wire load estimate, 3 connections
cw_sb7 sb7 vss 1.2f $ wire load estimate, 3 connections
.ends selector_mux8

* The AND's NAND3, gb = !(y1 adv y0): selector_nand3 with n 3.0 / p 1.0 um, and y0's
* device (bottom of the stack) a low-threshold fet: y0, the tree's rising output,
* is the last input in most advances, and the lvt device conducts early on its ramp.
.subckt selector_gnand3 vdd vss a b c y
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-up; gb's rise only ends g
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-up
XMPC y c vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-up
XMNA y a m1 vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.435 pd=6.58 ps=3.29 $ series pull-down (y1): gb's fall opens MUX0's slaves
XMNB m1 b m2 vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.435 as=0.435 pd=3.29 ps=3.29 $ series pull-down (advance)
XMNC m2 c vss vss sky130_fd_pr__nfet_01v8_lvt w=3.0 l=0.15 ad=0.435 as=0.87 pd=3.29 ps=6.58 $ series pull-down (y0), lvt (kit bin 3.0 um): on early in y0's slow rise
.ends selector_gnand3

* ---------------------------------------------------------------- selector
.subckt selector vdd vss ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 k0 k1 k2 tc rstb clk_sw
* reset: r = !rstb, rb = rstb buffered (drives 9 flops)
Xr1 vdd vss rstb r selector_inv wn=0.84 wp=1.68
Xr2 vdd vss r rb selector_inv wn=0.84 wp=1.68

* MUX0: Gray tree on register a (a2 a1 a0), output y0 -> clk_sw. TG p halves 1.5x
* at the two lower levels and 2x at the output level (it carries the largest
* load), n halves lvt. y0's rise is the slow edge (three TGs, p halves finishing
* it); its fall, through the n halves, is fast.
Xt0 vdd vss ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 a0 a0b a1 a1b a2 a2b y0 selector_tree w1=1.5 w2=1.5 w3=2
* y0 -> i1 -> clk_sw (the counter's clock input is ~2 fF; the deck adds wire)
Xo1 vdd vss y0 i1 selector_inv wn=0.84 wp=1.68
Xo2 vdd vss i1 clk_sw selector_inv wn=1.5 wp=3.0

* MUX1: flat one-hot mux on register m (Gray m2 m1 m0), output y1 into the AND.
* Each phase thus loads the selector with one tree TG (n 0.9 / p 1.5 um) and one
* flat TG (n 0.6 / p 1.0 um), ~5 fF.
Xt1 vdd vss ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 m0 m0b m1 m1b m2 m2b y1 selector_mux8

* g = clk_sw AND MUX1 AND advance. clk_sw is taken at the tree output y0, before
* the output inverters: y0 (3 TGs, slow rising edge) lags ph(p) more than y1
* (1 TG) lags ph(p+1), which is only T/8 = 156 ps later, so y0 is already the
* AND's last input in most advances (y1 leads it by ~170 ps on the F1 deck at
* ss, 800 MHz); through two more inverters clk_sw would delay g further. y0
* sits at the bottom of the stack, where its load on the tree output does not
* depend on advance (with y0 in the middle, clk_sw's rise was 14 ps later while
* advance = 1; at the bottom 4 ps). gb clocks only MUX0's 3 flops (~25 fF) and
* one inverter: g, MUX0's ck.
* NAND3 (selector_gnand3): n stack 3.0 um (y1 -> gb is the first part of the
* advance path), y0's device lvt, p 1.0 um (gb's rise only ends g; smaller drains
* on gb)
Xg1 vdd vss y1 adv y0 gb selector_gnand3
Xg2 vdd vss gb g selector_inv wn=0.84 wp=1.68

* MUX0 register: rising edge of g, loads MUX1's state (a = m); dual-slave flops,
* so that each select line swaps one TG and one inverter after the clock
Xa0 vdd vss m0 g gb rb r a0 a0b selector_dffr2
Xa1 vdd vss m1 g gb rb r a1 a1b selector_dffr2
Xa2 vdd vss m2 g gb rb r a2 a2b selector_dffr2

* MUX1 register (design review R3): falling edge of clk_sw (ck = ckq = !clk_sw,
* shared with the sequencer), loads gray(a + 1) from MUX0's register; reset
* MUX1 = 001 (m0: set flop; m1, m2: reset flops). After an advance it must step
* before MUX0's new phase rises again (about T/2 after clk_sw fell): else y1
* passes that phase once more and g may rise before MUX0's flops hold the new
* code. So the flops store m itself (m_i = q, one inverter after the slave) and
* ckq/ckqb are sized for the six flops they clock (first try: q = !m, m one
* more inverter on, and the sequencer's 0.64/1.26 um clock inverters: MUX1
* stepped 396 ps after clk_sw fell, 55 ps after MUX0's phase rose, at ss, 805 MHz).
* The successor reads copies of a (one small inverter on each q, then one
* more), so MUX0's select lines, the critical path, carry one small gate each.
* gray successor of (a2 a1 a0): n0 = !(a2 ^ a1);
*   n1 = a2 ? X : Y, n2 = a2 ? Y : X, with X = a1 !a0, Y = a1 + a0
* (000 001 011 010 110 111 101 100 -> 001 011 010 110 111 101 100 000);
* AOI22s of Xb = !X and Yb = !Y give n1 and n2 true, one AOI22 before the flops.
* Sized for speed, not minimum: a changes 110-230 ps after g rises and clk_sw
* falls ~800 ps after g at ss, 800 MHz; with minimum devices the slowest output
* (n2's fall after a: 101 -> 100, through Xsy's series p stack) missed MUX1's
* sampling edge there.
Xca0 vdd vss a0 sa0b selector_inv wn=0.64 wp=1.26 $ small load on the select line; p 3x for sa0b's rise into its gates
Xca1 vdd vss a1 sa1b selector_inv wn=0.64 wp=1.26 $ as Xca0
Xca2 vdd vss a2 sa2b selector_inv wn=0.64 wp=1.26 $ as Xca0
Xcb0 vdd vss sa0b sa0 selector_inv wn=0.84 wp=1.68 $ successor speed (MUX1's setup after an advance)
Xcb1 vdd vss sa1b sa1 selector_inv wn=0.84 wp=1.68 $ as Xcb0
Xcb2 vdd vss sa2b sa2 selector_inv wn=0.84 wp=1.68 $ as Xcb0
Xsx vdd vss sa1 sa0b sxb selector_nand2 wn=0.84 wp=0.84 $ successor speed
Xsy vdd vss sa1 sa0 syb selector_nor2 wn=0.64 wp=1.68 $ successor speed: series p stack for syb's rise
Xn0 vdd vss sa2 sa1b sa2b sa1 n0 selector_aoi22 wn=0.84 wp=2.52 $ 2-high stacks: n's edges into the master TG
Xn1 vdd vss sa2 sxb sa2b syb n1 selector_aoi22 wn=0.84 wp=2.52 $ as Xn0
Xn2 vdd vss sa2 syb sa2b sxb n2 selector_aoi22 wn=0.84 wp=2.52 $ as Xn0
Xm0 vdd vss n0 ckq ckqb r m0 m0b selector_dffs
Xm1 vdd vss n1 ckq ckqb rb m1 m1b selector_dffr
Xm2 vdd vss n2 ckq ckqb rb m2 m2b selector_dffr

* k-sequencer: 3-bit down counter c, clocked on clk_sw's falling edge, loads k
* where tc = 1, otherwise counts down and stops at 0. advance = (c != 0).
* tc comes from the counter ~240-330 ps (ss) after clk_sw's rise and must be in
* the flops by clk_sw's fall; clk_sw is high for less than half the ring period
* (the tree's slow rise, fast fall): ~435 ps at ss, 1.71 V, -40 C and ~480 ps at
* ss with the kit's mismatch sample 3 (800 MHz). So tc enters the load
* AOI22 directly and the AOI22 drives the flop (no inverter between), so each
* flop holds !c_i (q) and c_i is its qb; the clock is taken after the output
* inverter (ckq = !clk_sw), which gives tc two more gate delays.
* Changes of advance fall while clk_sw is low (masked in g). ckq and ckqb also
* clock MUX1's register: six flops, ~17 um of gates each, so 1.26/2.52 um.
Xq1 vdd vss clk_sw ckq selector_inv wn=1.26 wp=2.52
Xq2 vdd vss ckq ckqb selector_inv wn=1.26 wp=2.52
Xc0 vdd vss d0b ckq ckqb r c0b c0 selector_dffs
Xc1 vdd vss d1b ckq ckqb r c1b c1 selector_dffs
Xc2 vdd vss d2b ckq ckqb r c2b c2 selector_dffs
* advance = NAND3 of the flops' q outputs (!c_i): one gate after the flops. At
* the first advance of a division period advance rises after the load at tc and
* must lead ph(p+1) into g's NAND3; through qb, a NOR3 and an inverter it came
* 80-140 ps after ph(p+1) with k = 1, 2 (one bit set: one NOR3 pull-down), and
* that advance took 369 ps at ss, 800 MHz (budget 370). Now it leads ph(p+1)
* by 64-103 ps. z = !advance for the decrement logic.
Xadv vdd vss c0b c1b c2b adv selector_nand3 wn=0.84 wp=1.26
Xz vdd vss adv z selector_inv wn=0.42 wp=0.84
* decrement enabled by advance: e0 = adv !c0; e1 = adv !(c1^c0);
* e2 = adv (c2 ^ !(c1|c0))
Xe0 vdd vss c0 z e0 selector_nor2
Xy1 vdd vss c1 c0 y1x selector_xor2
Xe1 vdd vss y1x z e1 selector_nor2
Xw vdd vss c1 c0 w10 selector_nor2
Xy2 vdd vss c2 w10 y2n selector_xnor2
Xe2 vdd vss y2n z e2 selector_nor2
* load multiplexers !d_i = !(tc k_i + !tc e_i)
Xtb1 vdd vss tc tcb selector_inv wn=0.64 wp=1.26
Xl0 vdd vss tc k0 tcb e0 d0b selector_aoi22 wn=1.26 wp=2.0 $ n stack 2x: d0b's fall after tc rises (tc setup to clk_sw's fall); p stack 2x: d0b's rise after tc falls
Xl1 vdd vss tc k1 tcb e1 d1b selector_aoi22 wn=1.26 wp=2.0 $ as Xl0
Xl2 vdd vss tc k2 tcb e2 d2b selector_aoi22 wn=1.26 wp=2.0 $ as Xl0
* estimated wire loads (0.4 fF a connection)
cw_a0 a0 vss 1.2f $ wire load estimate, 3 connections
cw_a0b a0b vss 0.8f $ wire load estimate, 2 connections
cw_a1 a1 vss 1.2f $ wire load estimate, 3 connections
cw_a1b a1b vss 0.8f $ wire load estimate, 2 connections
cw_a2 a2 vss 1.2f $ wire load estimate, 3 connections
cw_a2b a2b vss 0.8f $ wire load estimate, 2 connections
cw_adv adv vss 1.2f $ wire load estimate, 3 connections
cw_c0 c0 vss 1.6f $ wire load estimate, 4 connections
cw_c0b c0b vss 0.8f $ wire load estimate, 2 connections
cw_c1 c1 vss 1.2f $ wire load estimate, 3 connections
cw_c1b c1b vss 0.8f $ wire load estimate, 2 connections
cw_c2 c2 vss 0.8f $ wire load estimate, 2 connections
cw_c2b c2b vss 0.8f $ wire load estimate, 2 connections
cw_ckq ckq vss 3.2f $ wire load estimate, 8 connections
cw_ckqb ckqb vss 2.8f $ wire load estimate, 7 connections
cw_d0b d0b vss 0.8f $ wire load estimate, 2 connections
cw_d1b d1b vss 0.8f $ wire load estimate, 2 connections
cw_d2b d2b vss 0.8f $ wire load estimate, 2 connections
cw_e0 e0 vss 0.8f $ wire load estimate, 2 connections
cw_e1 e1 vss 0.8f $ wire load estimate, 2 connections
cw_e2 e2 vss 0.8f $ wire load estimate, 2 connections
cw_g g vss 1.6f $ wire load estimate, 4 connections
cw_gb gb vss 2f $ wire load estimate, 5 connections
cw_i1 i1 vss 0.8f $ wire load estimate, 2 connections
cw_m0 m0 vss 1.2f $ wire load estimate, 3 connections
cw_m0b m0b vss 0.8f $ wire load estimate, 2 connections
cw_m1 m1 vss 1.2f $ wire load estimate, 3 connections
cw_m1b m1b vss 0.8f $ wire load estimate, 2 connections
cw_m2 m2 vss 1.2f $ wire load estimate, 3 connections
cw_m2b m2b vss 0.8f $ wire load estimate, 2 connections
cw_n0 n0 vss 0.8f $ wire load estimate, 2 connections
cw_n1 n1 vss 0.8f $ wire load estimate, 2 connections
cw_n2 n2 vss 0.8f $ wire load estimate, 2 connections
cw_r r vss 3.6f $ wire load estimate, 9 connections
cw_rb rb vss 2.4f $ wire load estimate, 6 connections
cw_sa0 sa0 vss 0.8f $ wire load estimate, 2 connections
cw_sa0b sa0b vss 1.2f $ wire load estimate, 3 connections
cw_sa1 sa1 vss 1.6f $ wire load estimate, 4 connections
cw_sa1b sa1b vss 1.2f $ wire load estimate, 3 connections
cw_sa2 sa2 vss 1.6f $ wire load estimate, 4 connections
cw_sa2b sa2b vss 2f $ wire load estimate, 5 connections
cw_sxb sxb vss 1.2f $ wire load estimate, 3 connections
cw_syb syb vss 1.2f $ wire load estimate, 3 connections
cw_tcb tcb vss 1.6f $ wire load estimate, 4 connections
cw_w10 w10 vss 0.8f $ wire load estimate, 2 connections
cw_y0 y0 vss 1.2f $ wire load estimate, 3 connections
cw_y1 y1 vss 0.8f $ wire load estimate, 2 connections
cw_y1x y1x vss 0.8f $ wire load estimate, 2 connections
cw_y2n y2n vss 0.8f $ wire load estimate, 2 connections
cw_z z vss 1.6f $ wire load estimate, 4 connections
.ends selector
