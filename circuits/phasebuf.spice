* phasebuf: differential ring output -> two rail-to-rail CMOS phases.
* The architecture, section Leaf blocks (used 4x: ph(i) from a stage's true
* output, ph(i+4) from its complement) and section Loop and budgets (phase
* buffers about 2 mW for four at 800 MHz, spacing error <= 4 ps).
*
* Input: the ring's differential output, swing from about vdd down to about
* vdd - 0.45 V (common mode about vdd - 0.25 V); works for swings 0.4-0.8 V.
* An NMOS pair suits that high common mode. Its tail node follows the higher
* input (about 0.65 V at tt), so a plain mirror-load output could not go below
* ~1 V; instead the pair's two currents are mirrored out as in a symmetrical
* OTA: node xa is pulled up by a copy of I(inp) and pulled down by a copy of
* I(inn) (PMOS mirror, then NMOS mirror), so it swings rail to rail; node xb is
* its mirror image. The same pair drives both sides, so the two outputs see the
* same input crossing.
* Each side's rise (one mirror) is faster than its fall (two mirrors); the rise
* of one side coincides with the fall of the other, so weak cross-coupled
* inverters after the first inverters make each edge follow the faster of the
* two and pull the duty cycle of both outputs toward 50% (53-54% here), matched.
* outp follows inp, outn follows inn (xa -> ia -> outp: two inversions).
*
* Matching (the phases bench, 30 mismatch samples): at 800 MHz the ring's
* differential slope at its crossing is only about 2.2 mV/ps, so each mV of
* input-referred offset moves a phase by about 0.45 ps, and each % of current
* error in a mirror moves xa's crossing by a % of its slew time. The kit's
* mismatch model multiplies nfet_01v8's threshold spread by a geometry factor
* that reaches 3.6-4x at 0.42-0.5 x 0.15 um (about 45-55 mV there), while
* nfet_01v8_lvt and the pfets carry none: so the small NMOS devices are lvt, and
* the pair is a wide, longer nfet_01v8. The first cut (every NMOS nfet_01v8 at
* 0.15 um, NMOS mirrors 0.5 um wide) spread each rising edge by 34 ps (sigma,
* phase buffers alone, ideal 800 MHz phases, tt, 30 samples); this one by 13 ps:
* better, but still far over the 4 ps budget (see docs/failures.md).
* Sigma of a rising edge by group (tt, 10 samples, the others without
* mismatch): PMOS mirrors 9.4 ps, NMOS mirrors 8.7, pair 2.4, first inverters
* 1.7, tail 1.4, keepers and output inverters 0.4. Larger mirrors are worse:
* their gate capacitance slows d1/d2 and xa, and the longer slew costs more than
* the better match gains (PMOS mirrors at 1.5-2 um x 0.2-0.25 um: 18-27 ps).
* Selector load: MUX0's tree hangs three levels of gates and the AND on the phase
* it passes, and that load grows while advance is high (the AND's stack), so a
* weak output stage delays the edges the divider passes in an advance period
* against those at rest: 20 ps with 2/1 um output inverters fed by 0.42 um ones,
* 0.2 ps at tt and 9 ps at ss with the 4/2 um output inverters fed by 1.26 um
* ones below (in pll_core with the selector as it stood then: benches/phases.py).
*
* Bias: no bias pin; the tail's gate is at vdd and its length sets ~60 uA at
* tt (it works in triode with ~0.65 V across it, so it varies with corner; the
* converter only needs enough current for its slew at 1 GHz).
* Input load: one pair gate, W = 4 um L = 0.3 um, about 10 fF per input, what
* the ring bench puts on each ring output for its phase buffer (a ring with these
* buffers runs within 0.3% of the same ring with 10 fF caps; with the first
* cut's 2 x 0.15 um pair it ran 4% faster).
* Power at 800 MHz for four, 15 fF on each output: 1.56 mW tt, 1.15 ss, 2.40 ff
* (first cut 1.34, 0.96, 2.17). Delay ring crossing -> rising output: 272 ps tt,
* 410 ps ss, 170 ps ff (first cut 276, 403, 216); duty cycle 53-54% at every
* corner (first cut 49-51%).
* Devices: 1.8 V core fets; mirrors at L = 0.15-0.3 um for speed.
.subckt phasebuf vdd vss inp inn outp outn
* input pair and tail
XM1 d1 inp t vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.3 $ input pair: 1.2 um2 for ~4 mV of threshold spread (2.5 ps); ~10 fF on the ring
XM2 d2 inn t vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.3 $ input pair, matched to XM1
XMT t vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 $ tail, gate at vdd: long L sets ~60 uA at tt
* PMOS diode loads and their copies (1:2.5 to the outputs, 1:1 to the NMOS mirrors)
XM3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 $ diode load of I(inp): small, so d1 stays fast
XM4 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 $ diode load of I(inn)
XM5 xa d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 $ pull-up of xa = 2.5 I(inp): a fast rise of xa, less slew time for mismatch to act on (3x: duty 60-63%)
XM6 xb d2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 $ pull-up of xb = 2.5 I(inn)
XM7 e1 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 $ copy of I(inn) into the NMOS mirror of xa
XM8 e2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 $ copy of I(inp) into the NMOS mirror of xb
XM9 e1 e1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.3 $ NMOS diode of I(inn): lvt, 0.25 um2 (11 mV; nfet_01v8 0.5 x 0.15 had ~45 mV)
XM10 xa e1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.3 $ pull-down of xa = 2 I(inn): near the pull-up, so the duty stays 53-54% at every corner
XM11 e2 e2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.3 $ NMOS diode of I(inp), as XM9
XM12 xb e2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.3 $ pull-down of xb = 2 I(inp)
* first inverters (xa/xb are current-driven: 1.26 um keeps their load moderate
* while ia/ib drive the output inverters fast)
XIAP ia xa vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 $ first inverter: drives the 4/2 um output inverter
XIAN ia xa vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 $ first inverter: lvt (12 mV; nfet_01v8 0.42 x 0.15 had ~55 mV); fast fall of ia
XIBP ib xb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 $ first inverter, matched to side a
XIBN ib xb vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 $ first inverter, lvt
* weak cross-coupled pair: each edge follows the faster side
XKAP ib ia vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ keeper ia -> ib, a third of the first inverter
XKAN ib ia vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 $ keeper, weak n (lvt, as the first inverter)
XKBP ia ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ keeper ib -> ia
XKBN ia ib vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 $ keeper, weak n
* output inverters: ~15 fF each (selector's two trees, outbuf or its copy, wire),
* plus the tree's path and the AND on the phase MUX0 passes: strong, so that load
* moves the edge little
XOAP outp ia vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 $ output driver: 2x the first cut against the selector's changing load
XOAN outp ia vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 $ output driver (lvt: 10 mV)
XOBP outn ib vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 $ output driver, matched
XOBN outn ib vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 $ output driver, matched
.ends phasebuf
