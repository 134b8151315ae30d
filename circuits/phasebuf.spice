* phasebuf: differential ring output -> two rail-to-rail CMOS phases.
* The architecture, section Leaf blocks (used 4x: ph(i) from a stage's true
* output, ph(i+4) from its complement) and section Loop and budgets (phase
* buffers 2.0 mW for four at 800 MHz, spacing error <= 4 ps).
*
* Input: the ring's differential output, swing from about vdd down to about
* vdd - 0.6 V (common mode about vdd - 0.3 V); works for swings 0.4-0.8 V.
* An NMOS pair suits that high common mode. Its tail node follows the higher
* input (about vdd - 0.75 V), so a plain mirror-load output could not go below
* ~1 V; instead the pair's two currents are mirrored out as in a symmetrical
* OTA: node xa is pulled up by a copy of I(inp) and pulled down by a copy of
* I(inn) (PMOS mirror, then NMOS mirror), so it swings rail to rail; node xb is
* its mirror image. The same pair drives both sides, so the two outputs see the
* same input crossing.
* Each side's rise (one mirror) is faster than its fall (two mirrors); the rise
* of one side coincides with the fall of the other, so weak cross-coupled
* inverters after the first inverters make each edge follow the faster of the
* two and pull the duty cycle of both outputs to ~50%, matched.
* outp follows inp, outn follows inn (xa -> ia -> outp: two inversions).
*
* Bias: no bias pin; the tail's gate is at vdd and its length sets ~60 uA at
* tt (it works in triode with ~1 V across it, so it varies with corner; the
* converter only needs enough current for its slew at 1 GHz).
* Input load: one pair gate, W = 2 um L = 0.15 um, about 3-4 fF per input.
* Devices: 1.8 V core fets; mirrors at L = 0.15 um for speed (matching of the
* two mirror paths sets the spacing error; see the notes).
.subckt phasebuf vdd vss inp inn outp outn
* input pair and tail
XM1 d1 inp t vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 $ input pair: wide for a small overdrive, fully switched by 0.4 V
XM2 d2 inn t vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 $ input pair, matched to XM1
XMT t vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 $ tail, gate at vdd: long L sets ~60 uA at tt
* PMOS diode loads and their copies (1:2 to the outputs, 1:1 to the NMOS mirrors)
XM3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 $ diode load of I(inp)
XM4 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 $ diode load of I(inn)
XM5 xa d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 $ pull-up of xa = 2 I(inp)
XM6 xb d2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 $ pull-up of xb = 2 I(inn)
XM7 e1 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 $ copy of I(inn) into the NMOS mirror of xa
XM8 e2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 $ copy of I(inp) into the NMOS mirror of xb
XM9 e1 e1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 $ NMOS diode of I(inn)
XM10 xa e1 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 $ pull-down of xa = 2 I(inn)
XM11 e2 e2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 $ NMOS diode of I(inp)
XM12 xb e2 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 $ pull-down of xb = 2 I(inp)
* first inverters (small: xa/xb are current-driven)
XIAP ia xa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 $ first inverter, small load on xa
XIAN ia xa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ first inverter
XIBP ib xb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 $ first inverter, matched to side a
XIBN ib xb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ first inverter
* weak cross-coupled pair: each edge follows the faster side
XKAP ib ia vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ keeper ia -> ib, half the first inverter
XKAN ib ia vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 $ keeper, weak n
XKBP ia ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ keeper ib -> ia
XKBN ia ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 $ keeper, weak n
* output inverters: ~15 fF each (selector's two trees, outbuf on ph0, wire)
XOAP outp ia vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 $ output driver
XOAN outp ia vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 $ output driver
XOBP outn ib vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 $ output driver, matched
XOBN outn ib vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 $ output driver, matched
.ends phasebuf
