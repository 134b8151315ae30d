* counter: programmable divider /N, N = n4..n0 (8..16), clocked by clk_sw.
* The architecture, section Leaf blocks and "The phase-switching divider"; the
* design review, F5 (a mixed or out-of-range loaded value must not hang it).
*
* Structure (chosen for a short, fixed critical path and no lock-up state):
* a 5-bit synchronous DOWN counter c of TSPC flip-flops that loads N on the
* clock edge after its terminal count and counts N, N-1, ..., 1. Loading N
* itself (not N-1) needs no decrementer on n. The terminal count is predicted
* one cycle early (next state = 1 <=> c = 2) and registered, so tc is a flop
* output: high for exactly one clk period (the period in which c = 1), launched
* by a clk rising edge and stable across clk's falling edge, where the selector
* samples it. Every state leads to a load of N: the legal ones count down to
* c = 1; the states no legal N reaches (0 and 17..31) are flagged by a sixth
* flop (ill) and reload N within three clocks. So any power-up state or stray
* loaded value (00000 or 11111 when n changes at a reload, design review F5)
* comes back to /N at once: one division cycle of N+3, no lock-up state.
* (An n held at an illegal value reloads every two clocks and gives no tc; the
* logic never applies one.)
* fdiv is a third registered output, fdiv_next = tc | fdiv & c >= 7: it rises
* only on the clk edge that loads N (the edge after tc) and stays high for N-5
* periods: duty 3/8 at N = 8, 11/16 at N = 16. Only its rising edge is used
* (PFD); its path from clk is one flip-flop and one inverter.
* rstb = 0: synchronous reset while clk runs (loads N, clears tc and fdiv on the
* next clk edges). With clk stopped the outputs hold; the PFD and the selector
* take rstb themselves.
* Flip-flops: 9-transistor TSPC (Yuan-Svensson), positive edge, output QB = !D;
* a state flop's input is therefore driven by an inverting gate (AOI22), so its
* QB is the true state bit; the tc and fdiv flops store the complement.
* Dynamic nodes hold at most half a clk period (1.43 ns at 350 MHz): the deck
* runs 400 MHz at every corner (ss is 125 C, the leakiest); ff at 125 C counts
* right at 350 and 200 MHz too (the deck's count cases, 2026-12-22).
* Devices: 1.8 V core fets, L = 0.15 um (speed: the path must close at 1 GHz at
* ss, 1.71 V 125 C). Critical path c0 -> NOR2 -> INV -> NOR3 -> INV -> AOI22
* (xor) -> AOI22 (load mux) -> flop D: six gates. The slowest path at 1.71 V, -40 C
* is bit 3's borrow after the reload to 16 (b2 -> b3 -> x3; late, 16 steps to 7
* and N = 16 divides by 8), so the borrow NOR Xb3 has a 2.0 um p stack. With the
* junction areas and wire loads it counts every N right at 1 GHz at ss, at ff and
* at ss, 1.71 V, -40 C (the deck's 1 GHz count cases, the last with the ss models
* at that supply and temperature; schematic, 2026-12-23). 228 transistors, 8 TSPC
* flip-flops.

* ---------------------------------------------------------------- helpers
* inverter; default = minimum n, 2x p for balanced edges
* Junctions and wires (schematic estimates until drawn): every fet carries its drain
* and source areas, ad = as = 0.29 w and pd = ps = 2 (w + 0.29) for an end diffusion;
* a diffusion shared inside a stack is split, 0.145 w and w + 0.29 to each device.
* Each internal net that reaches a gate, a sub-block's pin or a passive carries
* 0.4 fF a connection (cw_*, about 4 um of metal 1 a connection).
.subckt counter_inv vdd vss a y wn=0.42 wp=0.84
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*(wp)} as={0.29*(wp)} pd={2*(wp)+0.58} ps={2*(wp)+0.58} $ pull-up, ~2x n for mobility
XMN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*(wn)} as={0.29*(wn)} pd={2*(wn)+0.58} ps={2*(wn)+0.58} $ pull-down
.ends counter_inv

* NAND2: series n stack widened 2x to keep its fall equal to an inverter's
.subckt counter_nand2 vdd vss a b y wn=0.84 wp=0.84
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*(wp)} as={0.29*(wp)} pd={2*(wp)+0.58} ps={2*(wp)+0.58} $ parallel pull-up
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*(wp)} as={0.29*(wp)} pd={2*(wp)+0.58} ps={2*(wp)+0.58} $ parallel pull-up
XMNA y a m vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*(wn)} as={0.145*(wn)} pd={2*(wn)+0.58} ps={1*(wn)+0.29} $ series pull-down, 2x
XMNB m b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.145*(wn)} as={0.29*(wn)} pd={1*(wn)+0.29} ps={2*(wn)+0.58} $ series pull-down, 2x
.ends counter_nand2

* NAND3: series n stack 3x
.subckt counter_nand3 vdd vss a b c y wn=1.0 wp=0.84
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*(wp)} as={0.29*(wp)} pd={2*(wp)+0.58} ps={2*(wp)+0.58} $ parallel pull-up
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*(wp)} as={0.29*(wp)} pd={2*(wp)+0.58} ps={2*(wp)+0.58} $ parallel pull-up
XMPC y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*(wp)} as={0.29*(wp)} pd={2*(wp)+0.58} ps={2*(wp)+0.58} $ parallel pull-up
XMNA y a m1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*(wn)} as={0.145*(wn)} pd={2*(wn)+0.58} ps={1*(wn)+0.29} $ series pull-down, 3x-ish
XMNB m1 b m2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.145*(wn)} as={0.145*(wn)} pd={1*(wn)+0.29} ps={1*(wn)+0.29} $ series pull-down
XMNC m2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.145*(wn)} as={0.29*(wn)} pd={1*(wn)+0.29} ps={2*(wn)+0.58} $ series pull-down
.ends counter_nand3

* NOR2: series p stack widened
.subckt counter_nor2 vdd vss a b y wn=0.42 wp=1.26
XMPA m a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.145*(wp)} as={0.29*(wp)} pd={1*(wp)+0.29} ps={2*(wp)+0.58} $ series pull-up, 3x n
XMPB y b m vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*(wp)} as={0.145*(wp)} pd={2*(wp)+0.58} ps={1*(wp)+0.29} $ series pull-up
XMNA y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*(wn)} as={0.29*(wn)} pd={2*(wn)+0.58} ps={2*(wn)+0.58} $ parallel pull-down
XMNB y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*(wn)} as={0.29*(wn)} pd={2*(wn)+0.58} ps={2*(wn)+0.58} $ parallel pull-down
.ends counter_nor2

* NOR3: series p stack of three
.subckt counter_nor3 vdd vss a b c y wn=0.42 wp=1.68
XMPA m1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.145*(wp)} as={0.29*(wp)} pd={1*(wp)+0.29} ps={2*(wp)+0.58} $ series pull-up, 4x n
XMPB m2 b m1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.145*(wp)} as={0.145*(wp)} pd={1*(wp)+0.29} ps={1*(wp)+0.29} $ series pull-up
XMPC y c m2 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*(wp)} as={0.145*(wp)} pd={2*(wp)+0.58} ps={1*(wp)+0.29} $ series pull-up
XMNA y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*(wn)} as={0.29*(wn)} pd={2*(wn)+0.58} ps={2*(wn)+0.58} $ parallel pull-down
XMNB y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*(wn)} as={0.29*(wn)} pd={2*(wn)+0.58} ps={2*(wn)+0.58} $ parallel pull-down
XMNC y c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*(wn)} as={0.29*(wn)} pd={2*(wn)+0.58} ps={2*(wn)+0.58} $ parallel pull-down
.ends counter_nor3

* AOI22: y = !(a1 a2 + b1 b2); used as XOR (with both polarities) and as the
* load multiplexer in front of each flop
.subckt counter_aoi22 vdd vss a1 a2 b1 b2 y wn=0.84 wp=1.26
XMP1 m a1 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*(wp)} as={0.29*(wp)} pd={2*(wp)+0.58} ps={2*(wp)+0.58} $ 2-high p stack
XMP2 m a2 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*(wp)} as={0.29*(wp)} pd={2*(wp)+0.58} ps={2*(wp)+0.58} $ 2-high p stack
XMP3 y b1 m vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*(wp)} as={0.29*(wp)} pd={2*(wp)+0.58} ps={2*(wp)+0.58} $ 2-high p stack
XMP4 y b2 m vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*(wp)} as={0.29*(wp)} pd={2*(wp)+0.58} ps={2*(wp)+0.58} $ 2-high p stack
XMN1 y a1 na vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*(wn)} as={0.145*(wn)} pd={2*(wn)+0.58} ps={1*(wn)+0.29} $ 2-high n stack, 2x
XMN2 na a2 vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.145*(wn)} as={0.29*(wn)} pd={1*(wn)+0.29} ps={2*(wn)+0.58} $ 2-high n stack, 2x
XMN3 y b1 nb vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*(wn)} as={0.145*(wn)} pd={2*(wn)+0.58} ps={1*(wn)+0.29} $ 2-high n stack, 2x
XMN4 nb b2 vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.145*(wn)} as={0.29*(wn)} pd={1*(wn)+0.29} ps={2*(wn)+0.58} $ 2-high n stack, 2x
.ends counter_aoi22

* y = !(a4 + a3 + a2 a1 a0): "c < 7" from the state bits in one gate
.subckt counter_lt7 vdd vss a4 a3 a2 a1 a0 y
XMP4 p1 a4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.2436 as=0.4872 pd=1.97 ps=3.94 $ 3-high p path, 4x
XMP3 p2 a3 p1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.2436 pd=3.94 ps=1.97 $ 3-high p path
XMP2 y a2 p2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ parallel group of the AND term
XMP1 y a1 p2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ parallel group of the AND term
XMP0 y a0 p2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ parallel group of the AND term
XMN4 y a4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ single pull-down, minimum
XMN3 y a3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ single pull-down, minimum
XMN2 y a2 m1 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29 $ 3-high AND chain, wider
XMN1 m1 a1 m2 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29 $ 3-high AND chain
XMN0 m2 a0 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58 $ 3-high AND chain
.ends counter_lt7

* y = !(a + b (c + d)): the fdiv flop's input (a = rst, b = tcb, c = fdivb, d = c < 7)
.subckt counter_o1a21 vdd vss a b c d y
XMPA p1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 3-high p path, wide
XMPB y b p1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ set path (tc = 1)
XMPC p2 c p1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.2436 as=0.4872 pd=1.97 ps=3.94 $ hold path (fdiv = 1 and c >= 7)
XMPD y d p2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.2436 pd=3.94 ps=1.97 $ hold path
XMNA y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset pull-down
XMNB y b n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2-high n path, 2x
XMNC n1 c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2-high n path
XMND n1 d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2-high n path
.ends counter_o1a21

* TSPC positive-edge flip-flop, qb = !d sampled at ck's rising edge.
* x: p-latch, = !d while ck low, holds (can only fall) while ck high.
* y: precharged high while ck low, evaluates !x while ck high.
* qb: n-latch, = !y while ck high, holds while ck low.
* The known TSPC dip: at ck's rise, y is still high for a moment while the qb
* stack turns on, so a qb that stays high dips. Kept small by a fast y (wide
* stage-2 n stack) and a narrower stage-3 n stack; behind the output inverter
* it is under 10 mV on fdiv and tc (the deck flags any over 30% of vdd).
.subckt counter_tspc vdd vss d ck qb
XM1 x1 d vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58 $ stage 1 p stack, 2-high, settles in half a period
XM2 x ck x1 vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29 $ stage 1 clocked p
XM3 x d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stage 1 n, minimum
XM4 y ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ precharge, half a period to charge
XM5 y x y1 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29 $ stage 2 evaluate, wide: fast y fall keeps the qb dip small
XM6 y1 ck vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58 $ stage 2 clocked foot, wide
XM7 qb y vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stage 3 pull-up drives ~6 fF of logic
XM8 qb y q1 vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.07975 pd=1.68 ps=0.84 $ stage 3 n stack, narrower than stage 2 (dip)
XM9 q1 ck vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.07975 as=0.1595 pd=0.84 ps=1.68 $ stage 3 clocked foot
* estimated wire loads (0.4 fF a connection)
cw_x x vss 1.2f $ wire load estimate, 3 connections
cw_y y vss 1.6f $ wire load estimate, 4 connections
.ends counter_tspc

* ---------------------------------------------------------------- counter
.subckt counter vdd vss clk n0 n1 n2 n3 n4 rstb fdiv tc
* clock buffer for the 6 state/ill flops (about 24 fF on ck besides the buffer's
* own drains). clk_sw sees this buffer plus the tc and fdiv flops' clock gates:
* about 9.4 fF in all (both at tt, 1 GHz, charge per rising edge: scratch decks,
* 2026-12-22).
Xck1 vdd vss clk ckb counter_inv wn=0.42 wp=0.84
Xck2 vdd vss ckb ck counter_inv wn=1.5 wp=3.0

* reset and load: ld = tc_q | !rstb | ill_q drives 5 AOI22s; ldb its complement.
* tcb is the tc flop's own qb output (that flop stores !tc); illb likewise.
Xrst vdd vss rstb rst counter_inv
Xld vdd vss tcb rstb illb ld counter_nand3 wn=1.5 wp=1.68
Xldb vdd vss ld ldb counter_inv wn=0.84 wp=1.68

* state flops on the buffered clock: input = !(next state), qb = state bit c_i
Xf0 vdd vss d0 ck c0 counter_tspc
Xf1 vdd vss d1 ck c1 counter_tspc
Xf2 vdd vss d2 ck c2 counter_tspc
Xf3 vdd vss d3 ck c3 counter_tspc
Xf4 vdd vss d4 ck c4 counter_tspc
Xi0 vdd vss c0 cb0 counter_inv
Xi1 vdd vss c1 cb1 counter_inv
Xi2 vdd vss c2 cb2 counter_inv
Xi3 vdd vss c3 cb3 counter_inv
Xi4 vdd vss c4 cb4 counter_inv

* borrows: bi = all lower bits zero (bit i toggles when counting down)
Xb2 vdd vss c0 c1 b2 counter_nor2
Xbb2 vdd vss b2 bb2 counter_inv wn=0.64 wp=1.26
Xb3 vdd vss bb2 c2 b3 counter_nor2 wp=2.0 $ p stack 2.0 um: b3's rise after the reload to 16 (bit 3's borrow, 1 GHz at ss, 1.71 V, -40 C)
Xb4 vdd vss bb2 c2 c3 b4 counter_nor3
Xbb3 vdd vss b3 bb3 counter_inv
Xbb4 vdd vss b4 bb4 counter_inv

* x_i = c_i XOR b_i (the decremented bit), as AOI22 of both polarities
* bit 0: x0 = !c0; bit 1: b1 = !c0
Xx1 vdd vss c1 cb0 cb1 c0 x1 counter_aoi22
Xx2 vdd vss c2 b2 cb2 bb2 x2 counter_aoi22
Xx3 vdd vss c3 b3 cb3 bb3 x3 counter_aoi22
Xx4 vdd vss c4 b4 cb4 bb4 x4 counter_aoi22

* illegal state: counting down would give a value >= 16 (x4 = 1), i.e. c = 0 or
* c >= 17, never reached from a legal N = 8..16. Registered (off the critical
* path: x4 is as deep as the other next-state bits) and fed into ld, so a
* stray state reloads N within two clocks instead of counting down through
* up to 31 states (power-up without reset, a mixed n caught at a reload).
Xfil vdd vss x4 ck illb counter_tspc

* load multiplexers: d_i = !(ld n_i + !ld x_i)
Xm0 vdd vss ld n0 ldb cb0 d0 counter_aoi22
Xm1 vdd vss ld n1 ldb x1 d1 counter_aoi22
Xm2 vdd vss ld n2 ldb x2 d2 counter_aoi22
Xm3 vdd vss ld n3 ldb x3 d3 counter_aoi22
Xm4 vdd vss ld n4 ldb x4 d4 counter_aoi22

* The two output flops (tc, fdiv) take clk itself, not the buffered ck, and
* each drives its port through one inverter: clk -> TSPC -> INV is their whole
* launch path (short and the same every cycle). They store the complement
* (qb = !tc, !fdiv). Clocked about 145 ps (tt; 195 at ss) before the state flops
* (clk to ck at vdd/2: scratch deck, 2026-12-22): their inputs come
* from the state flops, so that skew costs setup on short paths only, and
* the state flops' hold on ld (tc flop + NAND3 + AOI22 later) is kept.
* terminal count, predicted: tc_next = rstb & (c == 2) = rstb & !c0 & c1 & !c2 & !c3 & !c4
Xt1 vdd vss c0 cb1 t1 counter_nor2
Xt2 vdd vss c2 c3 c4 t2 counter_nor3
Xtd vdd vss t1 t2 rstb dtcb counter_nand3
Xtdi vdd vss dtcb dtc counter_inv
Xftc vdd vss dtc clk tcb counter_tspc

* fdiv: fdiv_next = rstb & (tc_q | fdiv_q & c >= 7), c >= 7 = c4 | c3 | c2 c1 c0,
* written as !(rst + tcb (fdivb + lt7)) from the flops' own complements.
* fdiv can only be SET by tc (so it rises only on the load edge, whatever the
* state) and is held while c >= 7: after a stray loaded value (00000: states 0,
* 31, 30, ...) it falls and waits for tc instead of rising a second time.
Xs1 vdd vss c4 c3 c2 c1 c0 lt7 counter_lt7
Xsd vdd vss rst tcb fdb lt7 dfd counter_o1a21
Xffd vdd vss dfd clk fdb counter_tspc

* outputs: one inverter each from the flop (tc into the selector ~10 fF,
* fdiv into the PFD ~5 fF)
Xotc vdd vss tcb tc counter_inv wn=0.84 wp=1.68
Xofd vdd vss fdb fdiv counter_inv wn=0.84 wp=1.68
* estimated wire loads (0.4 fF a connection)
cw_b2 b2 vss 1.2f $ wire load estimate, 3 connections
cw_b3 b3 vss 1.2f $ wire load estimate, 3 connections
cw_b4 b4 vss 1.2f $ wire load estimate, 3 connections
cw_bb2 bb2 vss 1.6f $ wire load estimate, 4 connections
cw_bb3 bb3 vss 0.8f $ wire load estimate, 2 connections
cw_bb4 bb4 vss 0.8f $ wire load estimate, 2 connections
cw_c0 c0 vss 2.4f $ wire load estimate, 6 connections
cw_c1 c1 vss 2f $ wire load estimate, 5 connections
cw_c2 c2 vss 2.8f $ wire load estimate, 7 connections
cw_c3 c3 vss 2.4f $ wire load estimate, 6 connections
cw_c4 c4 vss 2f $ wire load estimate, 5 connections
cw_cb0 cb0 vss 1.2f $ wire load estimate, 3 connections
cw_cb1 cb1 vss 1.2f $ wire load estimate, 3 connections
cw_cb2 cb2 vss 0.8f $ wire load estimate, 2 connections
cw_cb3 cb3 vss 0.8f $ wire load estimate, 2 connections
cw_cb4 cb4 vss 0.8f $ wire load estimate, 2 connections
cw_ck ck vss 2.8f $ wire load estimate, 7 connections
cw_ckb ckb vss 0.8f $ wire load estimate, 2 connections
cw_d0 d0 vss 0.8f $ wire load estimate, 2 connections
cw_d1 d1 vss 0.8f $ wire load estimate, 2 connections
cw_d2 d2 vss 0.8f $ wire load estimate, 2 connections
cw_d3 d3 vss 0.8f $ wire load estimate, 2 connections
cw_d4 d4 vss 0.8f $ wire load estimate, 2 connections
cw_dfd dfd vss 0.8f $ wire load estimate, 2 connections
cw_dtc dtc vss 0.8f $ wire load estimate, 2 connections
cw_dtcb dtcb vss 0.8f $ wire load estimate, 2 connections
cw_fdb fdb vss 1.2f $ wire load estimate, 3 connections
cw_illb illb vss 0.8f $ wire load estimate, 2 connections
cw_ld ld vss 2.8f $ wire load estimate, 7 connections
cw_ldb ldb vss 2.4f $ wire load estimate, 6 connections
cw_lt7 lt7 vss 0.8f $ wire load estimate, 2 connections
cw_rst rst vss 0.8f $ wire load estimate, 2 connections
cw_t1 t1 vss 0.8f $ wire load estimate, 2 connections
cw_t2 t2 vss 0.8f $ wire load estimate, 2 connections
cw_tcb tcb vss 1.6f $ wire load estimate, 4 connections
cw_x1 x1 vss 0.8f $ wire load estimate, 2 connections
cw_x2 x2 vss 0.8f $ wire load estimate, 2 connections
cw_x3 x3 vss 0.8f $ wire load estimate, 2 connections
cw_x4 x4 vss 1.2f $ wire load estimate, 3 connections
.ends counter
