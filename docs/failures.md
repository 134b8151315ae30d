# Design failures

Each failure met while designing, with its cause and its fix. Newest issue last; within an issue,
by block.

## The first-cut loop (ring, divider, pump side, loop bench)

### bias, replica, ring
- **The first ring did not oscillate.** The kit's standard-threshold PMOS (|Vt| about 0.8-0.9 V)
  carried nothing as a diode load at a 0.6 V swing. Fix: low-threshold PMOS loads.
- **vbp sat at the replica amplifier's lowest output, squeezing the tail.** Loads and tails were
  too small for the current. Fix: loads 10 µm and tails 20 µm wide; vbp now 0.62-0.92 V over
  corners and the window.
- **Band overlap 2.9% at ss** (limit 5%). The trim's share falls at ss: high poly resistance and a
  narrower window. Fix: more trim (46 kΩ follower resistors instead of 50 kΩ) and a 12.5 fF unit
  capacitor instead of 15 fF: 5.7% at ss.
- **The ring bench hung, then exited 1 at ss.** A vector assigned inside the transient's plot
  shadowed the retry counter; and a too-high first frequency guess made runs too short, so a
  failed measure printed an error line even where the retry succeeded. Fix: results passed out as
  text variables; a lower first guess and longer runs.

### phasebuf, selector
- **The k-sequencer never loaded k at ss, 800 MHz.** tc came through two buffers, an AOI22 and an
  inverter to a flip-flop clocked one inverter before clk_sw's output: a setup violation. Fix: tc
  drives the load gate directly, and the sequencer's clock is taken after the output inverter.
- **MUX0 switched too late at ss** (498-540 ps after ph(p+1), past the 469 ps overlap: a hidden
  runt). MUX1 was a three-level tree, one gate clocked all six register flip-flops, and a NOR
  sat in the flip-flop's output. Fix: a flat one-hot MUX1, only MUX0's flip-flops on the fast
  clock, the AND fed from the tree's output, a faster flip-flop: 251-296 ps at ss.
- **clk_sw rose 14 ps later whenever advance was high.** The input order of the NAND3 that makes
  g loaded the tree's output. Fix: the tree's output at the bottom of the stack: 4 ps.
- **F1 deck: the first fdiv came 30 periods late.** Reset ended before the phases started, so
  the counter's synchronous reset never saw a clock. Fix: rstb held for three periods while the
  phases run.

### counter, outbuf
- **tc too late for the selector.** tc and fdiv came from flip-flops on the buffered clock
  through a NAND and an inverter: 301/333 ps at tt, near the 450 ps limit at ss. Fix: the tc and
  fdiv flip-flops take clk directly with one output inverter: 173/156 ps, fdiv 109 ps.
- **fdiv could rise twice in one cycle after a stray load** (found by reading the logic, before
  simulation). Fix: fdiv is set only by tc.
- **A stray state took up to 32 clocks to reach a reload** (a ÷32 cycle after a stray 00000,
  four reference cycles to start without reset). Fix: a flip-flop that catches the counts no legal
  N reaches and forces a reload: one cycle.
- **outbuf's rise was slow** (96 ps at 250 fF). Fix: p/n ratio 2.8 instead of 2.2: 80 ps.

### pfd, cp, lpf, preset, lockdet
- **PFD minimum pulse 542 ps.** Four slow inverters in the reset delay and small reset gates.
  Fix: a wider reset path and two minimum-length delay inverters: 266 ps at tt.
- **Pump static offset 69-139 ps.** With switches between sources and cascodes, the off side's
  cascode source floated 0.25 V away and was recharged from out at every pulse (7-14 fC a cycle).
  Fix: current steering after the cascodes into a node that a unity-gain buffer holds at out:
  24-41 ps over corners.
- **The pump's buffer sat 82 mV low at 1.35 V.** Its standard-threshold PMOS load pushed its input
  pair out of saturation. Fix: a low-threshold load: within 15-20 mV over the window.
- **The preset started about 100 ns late, then leaked 19 µA when off.** The output pair's gates
  were parked at the rails they turn off to and recharged by 2 µA; parking them on the far side
  opened a supply path through the bias diodes. Fix: far-side parking behind drain switches, and
  switches in the diodes' drains.
- **The preset settled 8-14 mV off vdd/2.** The output pair runs at another Vds than its bias
  copies, and mirror mismatch moves the divider node. Longer mirrors reduced it (-8.7 to +7.9 mV
  over corners); not fully fixed: the preset still takes 274 ns at ss from 0 V (signoff/pending).
- **The lock window first came out at 686 ps.** Six 0.5 µm inverters. Fix: four inverters, the
  last 0.55 µm long: 419-429 ps at tt, 298-302 ps at ff.

### loop bench
- **The behavioural preset never held vctrl.** `limit(x, lo, hi)` is no clamp in ngspice's
  B-sources (limit(3, 0, 1) gives 3). Fix: min(max(...)).
- **The PFD started a cycle out and pumped the wrong way at closing.** fdiv edges that come before
  any ref edge leave dn pending; the next ref edge only cancels it. Fix: one clearing ref edge
  3 ns after an fdiv edge before the regular reference starts.
- **The pre-run's fdiv timing did not hold in the main run.** A symmetric transistor ring starts
  on numerical noise, so the two runs started differently (first comparison at 2.6 ns instead of
  1 ns). Fix: an .ic kick on the ring's first output pair in every loop deck: the runs agree
  within 1 ps.
- **The whole-transistor loop takes 70 minutes at tt** (docs/cost.md), past the 30 minutes a
  corner that signoff and CI can give. Fix: the specification's two runs in the loop bench; the
  whole-transistor run stays a recorded make target.
- **The ten-cycle sign check failed on a right loop, twice.** First it read vctrl 11 ns after
  each pulse, where the previous pulse's R-C2 relaxation (about 11 ns: C2 with the replica's
  input) still moved it (one wrong sign at tt and ff in the first signoff run). Then it judged
  C1's voltage over the ten cycles against the summed error, but C1 lags the pump's charge by
  the same relaxation (ff in the first CI run: +0.60 mV for -281 ps). Fix: the check reads the
  step of vctrl across each pulse (Icp·|error|/C2, several mV) and only logs C1.
- **The counter deck printed 8.9e-16 counts at ff.** A count formed as mean × length of 0/1
  samples carries round-off, and a row with max = 0 fails on it. Fix: the counts are rounded.
- **CI on 8fbcd78 failed after 3,640 s.** The printed part of its output shows only pending rows;
  the likely cause, not confirmed, is a time-out of the loop bench at one corner: its settling
  run still ran a ring-rate bench model (eight phases, selector and counter at 800 MHz), about
  30 minutes a corner, and the bench took 57 minutes at ff in the signoff run before, against
  `minutes = 60`. Fix: the settling run's ring and dividers became one phase integrator with no
  ring-rate signal (benches/behav/vcodiv.spice), about 6 minutes a corner (docs/cost.md).
- **XSPICE's controlled square-wave oscillator stopped the settling run.** Its next edge is a
  breakpoint recomputed at every step from the present frequency; while vctrl moves, the edge
  crept just ahead of the time point, and ngspice stopped on "timestep too small" at 30 ns.
  Fix: a B-source phase integrator (a capacitor charged by f(vctrl)) and fdiv formed from
  sin(2π phase), with no breakpoints.
- **The settling run's ring was off the ring in pll_core.** The bench model was fitted to the
  ring deck (bias, replica, ring, phase buffers), but the ring runs 0.1-1.2% faster inside
  pll_core at the same vctrl, so run ten started off lock and its phase ran 0.9 ns away in ten
  cycles at ss. Fix: one open-loop run of pll_core per corner measures the ring in place and
  scales the ring deck's table (printed as ring_core_offset_pct).
- **The ring's switched-off bank capacitors float (not fixed yet).** An off bit leaves its MiM
  capacitor's bottom plate on an off nfet with no DC path: its charge depends on how the ring
  started (a current kick against an .ic kick: 795.7 against 804.9 MHz at ss, band 1) and
  creeps up for microseconds as the plate dips below ground and the off switch pumps it back
  (+0.8% in 3 µs at ss). This was the cause of the offset above. Planned fix: a weak pull-up
  gated by each bit to hold an off plate at a defined level, and the bank re-tuned, since the
  off state's smaller capacitance widens the band steps and the overlap at ss has 0.64% of
  margin (docs/ring_bank.md; signoff/pending: ring-bank-floating-plates).
