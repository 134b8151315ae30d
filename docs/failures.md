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

## Corners and the review's repairs (ring, selector, phases, divider, pump, loop bench)

### ring (design review R1)
- **The floating plates, fixed.** Each off plate is now held at the ring node's level by a
  small PMOS (0.42 x 0.15 um, gate on the bit), which neither conducts nor loads the node at the
  ring's frequency: the ring gives the same frequency from two different starts within 0.05%
  at tt, ss and ff (row ring_start_agreement).
- **Holding the off plates made the ring 7% faster at ss and the overlap fell to 5.4%.** With
  the plates held at the node's level the off switches' junctions are reverse biased by about
  1.4 V and no longer conduct below ground, so the node lost capacitance (ss, fastest band's top
  904 -> 972 MHz) and the first bank step grew against it: overlap of bands 0/1 at ss 5.42%
  (design target 6%). Fix: the bank re-tuned (bit 0 11.8 fF, bits 1-4 binary on 12.2 fF).
- **The bank was sub-binary, its first step the largest.** The kit's MiM model adds 0.15 um to
  each drawn side (2 fF/um² on (w + 0.15)(l + 0.15)), so sides in ratio sqrt(2) gave bits of 1,
  1.93, 3.78, 7.42, 14.7 times bit 0. Fix: the drawn sides carry the edge term (bits 1-4 binary
  at tt), and bit 0 3% under the unit, which evens the overlaps of bands 0/1 and 1/2.
- **The ring bench loaded the ring with 10 fF stand-ins for the phase buffers.** The first-cut
  phase buffer's input was about 3-4 fF, so the bench read the ring about 6% slow at ss. Fix:
  the ring bench loads the ring with the four phase buffers as pll_core does, and the band code
  enters through kit buffers and a wire (R5).
- **The new ring bench first took 10.6 minutes at ss** (over a third of its 30-minute bound,
  machine loaded). Cause: each reading skipped 15 ns and ran 40% longer than its periods needed,
  on the sparse solver. Fix: KLU, runs sized from estimates that hold within 5% (a reading whose
  estimate is off by over 8% reruns), 4 periods a reading at T/40 (reads about 0.25% low, the
  same for both starts), and the start's settling measured at the corner and skipped plus 3 ns.
- **A 10 ns skip left the .ic start 0.08% unsettled at ss.** The replica's vbp loop settles in
  about 11-13 ns at ss after the start's kick (4-8 ns at tt and ff). Fix: the measured skip above.
- **The deck template's comment named its own fields**, so the script filled the comment too and
  ngspice stopped ("Error in line if"). Fix: the comment describes the fields in words.

### selector and divider (design review R3, R5)
- **The selector missed its advance-path budget once real phase buffers drove it.** In the
  divider bench (ss, 806 MHz) ph(p+1) rising to MUX0's select lines swapped took up to 409 ps
  with the first-cut selector and 400 ps with the R3 change alone (budget 3T/8 - 100 ps =
  365-370 ps). Cause: the phase buffers' slower edges into MUX1's gate and the NAND3 that makes
  g (the first cut's 251-296 ps came from 40 ps ideal edges), and the tree's second select line
  (qb) swapping 60-65 ps after the first (q). Fix: a second slave for qb, output inverters
  skewed high (n 0.84 / p 3.0 um) so the early p half alone switches them, slave n halves cut to
  0.84 um, the NAND3's n stack widened to 3.0 um: 350 ps. (A second slave alone gained 23 ps:
  it doubled the slave load on the clock lines.)
- **The first advance of a division period with k = 1 or 2 took 369 ps at ss, 800 MHz.**
  advance rose after the sequencer loaded k at tc, through qb, a NOR3 and an inverter, and
  reached g's NAND3 after ph(p+1), so it, not the phase, timed g. Fix: advance = NAND3 of the
  flops' q outputs, one gate after the flops: it now leads ph(p+1) by 64-103 ps.
- **MUX1's register, clocked by clk_sw's fall (the R3 fix), stepped late after an advance.** At
  ss, 805 MHz it stepped 396 ps after clk_sw fell, 94 ps after MUX0's new phase had risen again,
  so y1 passed that phase once more. Cause: the flops stored !m (m one more inverter on) and the
  sequencer's clock inverters, sized for three flops, now clocked six. Fix: the flops store m
  (the successor's AOI22s take !X and !Y), and the clock inverters 1.26/2.52 um.
- **The divider bench's first count of advances missed one.** The first advance of a division
  period comes about 20 ps before fdiv's rising edge (ss, 800 MHz). Fix: the advance and pulse
  windows open half a ring period early.
- **The f1 deck took 23.5 minutes at ss** (machine loaded, after R5's drivers; bound 40). Cause:
  three division cycles for each k where the count needs one. Fix: one cycle a k, every case
  kept: 11.3 minutes at ss with the machine loaded.
- **The divider bench took 32 minutes at ff** (machine at a load of 7-8; 6-9 minutes at tt and
  ss). Cause: at ff (1.89 V, -40 °C) the phases' and the logic's edges are so fast that a 25 ps
  maximum step costs 13-14 Newton iterations a time point and rejects one point in six
  (pll_core, 10 ns: 8769 iterations, 92 rejected; 12.5 ps: 4230 and 13), and each case ran 200
  ns of pll_core in one process. Fix: 12.5 ps at ff; N = 8 near 800 MHz as near 400 MHz (the
  selector's timing follows the ring's period, not N); the 400 MHz case split into two runs that
  go side by side: 656 s at ff, 346 s at ss, 398 s at tt (load 4-6). Leaving out the pump, lock
  detector and preset (which touch no phase) made the operating point fail at ff ("Transient op
  failed"), so pll_core stays whole.

### phase buffers, outbuf load, phases bench (design review R4)
- **The first-cut phase buffers spread each rising edge by 34 ps** (sigma, 30 mismatch samples,
  tt, buffers alone on ideal 800 MHz phases). The ring's differential slope at its crossing is
  only about 2.2 mV/ps, so every mV of input-referred offset costs 0.45 ps; the kit's mismatch
  model multiplies nfet_01v8's threshold spread by a geometry factor of 3.6-4x at 0.42-0.5 x
  0.15 um (45-55 mV), while nfet_01v8_lvt and the pfets carry none. Fix (partial, attempt 1):
  the small NMOS devices lvt, the NMOS mirrors 0.84/1.68 x 0.3 um, the pair 4 x 0.3 um, the
  pull-up mirror 1:2.5, pull-down 1:2: 13 ps sigma, at 1.56 mW for four (first cut 1.34). Not
  enough for the row phase_spacing: 30 samples in pll_core still reached 68.5 ps (limit 10).
  Larger mirrors were slower and worse (18-27 ps).
- **Offset-like errors dominated both the ring and the buffer** (attempt 2's analysis): taking
  each phase at the centre of its high half instead of its differential crossing turned the
  ring's own worst spacing of 8.2 ps (mean of 10 samples) into 1.5, and the first-cut buffer's
  35.5 into 8.8. So the buffer was redesigned to follow each ring output's centre, not to
  compare the two outputs (a comparator's offset costs 0.45 ps/mV).
- **Attempt 2a: one AC-coupled, self-biased inverter per side spread the edges by 6.9 ps**
  (sigma, buffers alone). The self-bias puts the first inverter at its own trip point, but the
  second inverter's trip point then differs from that bias by its own and the first's mismatch,
  divided only by the first inverter's small gain at 800 MHz. Fix: the second inverter
  AC-coupled and self-biased too, the first one wide and short: 2.1 ps, and 2.65 ps of spacing
  sigma with ring and buffers together (22 ps for the first cut in the same deck).
- **With 100 kOhm of self-bias the two sides still differed by 5 ps 12.8 ns after the .ic
  kick**: the start leaves the coupling capacitors charged differently, and they settle with RC.
  Fix: 45 and 20 kOhm (settled to 0.2 ps in about 13 ns at tt, 16 ns at ss), and the phases
  bench holds rstb low until 7.5 ns. Lower resistors made the ring 10-17% faster and cost more.
- **The first inverter's nfet_01v8 (3 x 0.15 um) alone gave 1.2 ps of spacing sigma**
  (geometry factor at small sizes). Fix: nfet_01v8_lvt 2 x 0.3 um.
- **The new buffer's input load depends on frequency and corner.** With 14.6 fF of MiM load on
  each input the ring's top at ss fell to 868 MHz and its bottom at ff rose to 374 MHz (bank
  span 4.16-4.21 against the 4.29 the design wants). Fix (partial): 6.1 fF, which shares the
  span between the ss top and the ff bottom (f_min at ff 380.8 MHz, 4.8% under 400; f_max at ss
  925.7 MHz); the span is not restored.
- **The ring bench's start A read the ring before the phase buffers had settled**
  (start_difference_pct 0.202% at ff, band 31; own limit 0.2): from the balanced point the
  oscillation grows first, then the coupling capacitors settle. Fix: start A skips 16 ns more.
  The loop bench's ring deck reads from 15 ns for the same reason (was 7).
- **Step 1 of the phases bench read the ring's frequency on ph0**, whose delay drifts by up to
  10 ps while the new buffers settle. Fix: it reads o0p - o0n.
- **At ff the phases bench printed a falling-edge error of 1245.5 ps**: the new buffer's
  feedback leads the phase, so a falling edge came up to 3 ps before its ring crossing, and the
  bench took the crossing before. Fix: the nearest ring crossing.
- **Attempt 3 (the ring's tail 40 x 0.6 um instead of 20 x 0.3, the replica in ratio) gained
  nothing** (worst spacing 3.71 ps against 3.59, mean of 9 samples): the ring's residual is its
  pair and load offsets. Not adopted. With attempt 2 the row is met: worst 6.25 ps over 30
  samples at tt, at 0.9 mW more for the four buffers.
- **The phases bench did not get cheaper**: a mismatch sample takes 109-186 s (the main run's
  steps are pinned at its 10 ps maximum; 15-20 ps moved a spacing by 1-2 ps). 30 samples cost
  about 75 CPU-minutes of CI.
- **A 1:3 pull-up mirror pushed the phases' duty cycle to 60-63%, and at ss the selector then
  skipped advances.** Fix: pull-up 1:2.5, pull-down 1:2: duty 53-54% at tt, ss and ff.
- **With 2/1 um output inverters, the edges the divider passes right after each advance came
  20 ps later than at rest** (tt, in pll_core): the selector's load on the phase MUX0 passes
  changes with its state. Fix: output inverters 4/2 um fed by 1.26 um ones.
- **outbuf_load, first defined in circuits/outbuf.spice, was missing from every signoff run**
  ("unknown subckt"): signoff's cell netlist keeps only a listed cell's own subcircuits. Fix:
  outbuf_load is defined in circuits/pll_core.spice, after pll_core.
- **With k = 0 the spacing at the selector's inputs read 14 ps at tt without mismatch.** The
  phase MUX0 passes drives three levels of its tree and the AND: a static pattern that no edge
  of clk_sw sees. Fix: the bench runs at 8 + 7/8 and takes each phase at the edge the divider
  passes while MUX0 steps through all eight.
- **In a mismatch sample the ring ran at 734 MHz in pll_core where the band search had put it
  at 800 MHz.** The search deck drew its own mismatch values. Fix: both decks share one frame
  and instantiate the same devices in the same order, so one seed draws the same values.
- **The phases bench's first main run took 345 s for 60 ns.** ngspice's netlist expansion grows
  with the device count. Fix: the main run leaves out the blocks that touch no phase, uses KLU
  and runs 30 ns.
- **A 25 ps maximum step moved the spacings by up to 3 ps.** Fix: 10 ps.

### pump (design review R5) and its bench
- **The pump's static error under mismatch: 30 samples at tt gave -155..+92 ps** (sigma 51 ps).
  Three causes: (1) every multi-finger device in the pump had ngspice's m=N but not the kit's
  mult=N, and the kit scales mismatch by 1/sqrt(l w mult), so an N-finger device got one
  finger's mismatch; fix: mult=N beside m=N. (2) The dump-node buffer's output impedance turned
  the up/dn imbalance into 24 mV between the dump node and out; fix: 40 µA a side, 4-finger
  pairs and mirrors. (3) dn's reference (4 fingers) set dn against up; fix: 16 fingers.
  Result: -10.6..+24.3 ps over 30 samples at tt, at about 93 µA more.
- **The charge per reference cycle depended on the time step.** With reltol 1e-3 the net charge
  at zero offset read -0.47 to -0.95 fC for steps of 10-100 ps, against -1.02 fC at 5 ps and
  reltol 1e-4 (up to 5 ps of static error from numerics). Fix: reltol 1e-4 with a 100 ps step,
  the charge integrated on the simulator's own points.
- **The first pump deck closed the pump before the bias had started** (the constant-gm bias
  takes about 150 ns). Fix: en and cp_en high from the start.
- **A two-point line missed the zero-charge offset by up to 4 ps** (ff, 400 MHz, code 3): the
  slope is the up current on one side of zero and the dn current on the other. Fix: three cycles
  (-40, 0, +40 ps) and the segment that brackets the zero; far from zero (the fault patch) the
  three cycles are run again around the estimate.
- **The 400 MHz band search failed ("no oscillation at band 24")**, and two ss mismatch samples
  at band 16: runs of a fixed length held too few edges of a slow ring. Fix: runs sized in the
  target's periods, and a run with too few edges made again four times as long.
- **The lockdet deck took 18 minutes at tt once the pump loaded the PFD** (5 ps step on every
  run). Fix: 25 ps for the fixed cases and the threshold bisection (thresholds moved under
  0.1 ps), 5 ps kept for the two dead-zone runs.
- **With the new phase buffers the pump bench found no lock vctrl for 400 MHz at ff** (first CI
  run of 2026-12-21: "band 31 does not reach 400.0 MHz in the control window (estimate 0.355
  V)", so ref_spur and the pump's corner row had no value at ff). Its ring runs started from a
  current kick and read ph0 after 5 ns, while the ring and the AC-coupled phase buffers were
  still settling: 452-469 MHz where the ring bench reads 438-453 MHz, and a Kvco of 107 MHz/V
  against 151. Fix: the ring bench's .ic start, o0p - o0n read after 15 ns (6 ns in the band
  search, whose choice needs far less), and a vctrl estimate past the window is checked at the
  window's edge before the band is given up: 453.5 MHz at 0.945 V against the ring bench's 453.0.
- **The lockdet deck read a valid low inlock as a failed measure at ff** (-1.25 µV against a
  check `lt 0` meant for the -1 of a failed measure). Fix: the check is `lt -0.5`.

### loop bench (design review R1, R2, R5, R7, R8)
- **At ff every ring-rate run cost 2-3 times tt.** With a 25 ps step the ff edges need 12-16
  Newton iterations a point and reject one point in eight. Fix: 12.5 ps at ff for the ring-rate
  runs (about 2.2 times faster for the ring deck); tt and run settle keep 25 ps.
- **The first comparison missed its placed phase error by the closing's kick.** The closing
  moves vctrl by 30 mV at once, so fdiv's next edge came 77 ps early. Fix: the session stops 8
  ns after the closing and predicts fdiv's next edge from what it sees then.
- **15 + 7/8: the predicted fdiv edge was 100-140 ps off.** ph0's edges shift by up to 50 ps
  while the selector switches, and the divider's cycle varies by tens of ps. Fix: straight-line
  fits over many clk_out edges, for k > 0 only before the closing.
- **The ring deck with the pump in it cost 30% more for nothing.** Fix: the 60 kOhm stand-in
  for the pump's mirror diode.
- **Device bypass (.options bypass=1) moved the ring deck's frequency by 0.3%** (ff), more than
  the ring_deck_agreement row's 0.2%: not used.
- **The search deck found no oscillation in the slowest band at ss.** Fix: a band with fewer
  than four edges is run again three times as long.
- **make loop-behav aborted silently**: with the behavioural ring the .ic kick named a node KLU
  had no element for, and ngspice printed "tran simulation(s) aborted" with no "Error" line.
  Fix: no kick for the behavioural ring, and the session treats "aborted", "out of memory",
  "simulation not started" and "No job" as errors.
- **At ss the ring deck agreement "could not be compared".** Run ten's mean vctrl lay 10 mV
  above its start (the pump's pulses through R lift vctrl's mean by 10-30 mV). Fix: the
  comparison interpolates the deck's table within 50 mV of a point.

### CI's cost (design review R7), second attempt
CI-2 took 62.5 minutes and five benches more than a third of their bounds under CI's load.
The second attempt cut each bench's work per figure (docs/cost.md). What did not pay:
- **Larger steps at ff.** At ff (1.89 V, -40 C) the phase buffers' self-biased inverters make
  Newton slow: the divider's ring deck takes about 7 iterations a point at 12.5 ps and 15-17
  at 25 ps (3.9 without the phase buffers). pll_core over 30 ns at ff: 12,364 iterations at
  12.5 ps, 13,991 at 10 ps, 24,619 at 16.7 ps. Tried at 25 ps: method=gear, KLU, vntol=1e-5,
  abstol=1e-10, reltol=2e-3, xmu=0.4, chgtol=1e-15, itl4=5 or 30, rshunt: none cut the
  iterations by more than a few percent; gear cut 14% on the search deck but read the ring
  0.09% low. Outcome: 12.5 ps stays for every pll_core and ring-deck run at ff; only the loop
  bench's search deck (no loads on the phases) runs at 10 ps there, with no rejected points.
- **Device bypass** (`.options bypass=1`) moved the search deck's ring by +0.37% at ff and cut
  the counter deck's CPU by 5%: not used.
- **Run settle at 33 or 50 ps** (19% and 40% fewer iterations at ff): the settled error went
  from +5.6 ps to -11.8 and +0.2 ps, lock from 0.774 us to 0.714 and 0.734 us: the settled
  error is a few ps and the step moves it as much (vcodiv's fdiv edge and the PFD's pulses
  are sampled by the step). Kept at 25 ps. An earlier end check for run settle (ending soon
  after lock + 32 cycles + hold rather than on the 0.1 us grid) moved ss to 0.9538 us and
  +11.0 ps: reverted (the settled error creeps by about 1.6 ps a 0.1 us at ss).
- **The phases bench at 20 ps with cubic interpolation of the crossings**: still 1.4 ps where
  10 ps reads 0.25 ps at tt. The 10 ps step stays. A tighter trim of the ring (0.05% in place
  of 0.2%) did not steady the figure (ss: 5.12, 5.43, 5.71 ps for rings at 799.4, 801.6,
  800.0 MHz: the bench's own spread of about +-0.3 ps) and cost a reading: reverted.
- **Loading time** grows about as the square of the transistor count with the kit's models
  (1,000 / 2,000 nfet_01v8: 31 / 106 s); the phases main deck spends about 35 CPU-s there, each
  divider run about 60 s, each of the loop's pll_core decks 80-150 s at ff. Including only the
  two kit cells the drivers use, or the kit's `ng_nomodcheck`, changed nothing. Not solved.
- **f1's ideal phases as B-sources without breakpoints** (to let the steps grow): 653 rejected
  points against 461, 121 s of analysis against 104 s. Gear: 170 against 139 CPU-s. A 300 ps
  max step: no gain (the steps follow the phases' edges). Not used.
- **The lockdet deck's offsets set by `alter` with `$&x`**: the value keeps six digits, so fb's
  delay moved by 3.4 fs and the PFD's pulse widths by 0.6-1 ps. Vector names in the alter list
  were ignored without a word by ngspice 45 (the deck's own checks caught it: lockdet_errors
  2, windows 0). Fix: the delay written as a string to 0.01 fs and read back after the alter.
- **Counter deck at T/25 or T/10 max steps**: 5% less CPU, but edges moved by up to 7 ps. Kept.
- **Pump bench, 200 ps steps in the pump runs**: the static error moved from +6.44 to +7.72 ps
  and the 50 MHz ripple from 64.1 to 50.3 uV: kept at 100 ps. 50 ps steps in its ring runs: no
  CPU saved (more Newton iterations a point), the frequency moved 0.075%. One ring run carried
  across vctrl or band steps: 15 ns / 7 ns to settle again, no better than a fresh start.
- **A deck that ngspice refuses at load hung the pump and loop benches' pipe sessions**:
  ngspice asked "Run Spice anyway? y/n" and read the commands sent meanwhile as answers. Fix:
  their work folders' .spiceinit unsets `interactive` and sets noaskquit, and each session
  checks the load (`setcirc` lists the circuit; any load error line fails the run); tested on
  broken copies of decks (an unclosed brace, an unknown subcircuit, a missing include).
- **Side-by-side parts made the benches beside the loop slower in CI.** In CI-3 signoff
  started the loop bench 20.7 minutes in, together with lockdet, f1 and counter, which now run
  three ngspice processes each: with the loop's nine processes (three corners) the machine
  carried 20-22 processes on 8 cores, and the loop bench took 1,740 / 1,793 / 1,942 s at tt /
  ss / ff where CI-2 (those three decks one process each, about 14 processes) had 1,270 /
  1,346 / 1,649 s. The whole CI still fell from 3,752 to 3,486 s (less CPU in all). Outcome:
  not mended in this attempt; the per-bench times under CI's load stay open (signoff/pending,
  ci-cost; docs/cost.md).

## The phase-domain model and its bench

### model (model/drumbeat_model.py)
- **Simpson steps of 10 ps through whole reference cycles** (the first event loop): 14.5 minutes
  for the 65 ratios' lock, the kept relocks and the spurs. Cause: 2,000 steps a cycle in Python.
  Fix: between pulses one exact step (the filter's relaxation is exact and the ring's phase is
  the integral of the tuning's quadratic about the relaxed vctrl), 50 ps Simpson steps only
  while a pump side is on, Newton for an fdiv edge: 5 s for the whole evaluation at a corner.
- **A run that never ended**: at a run's last instant the next ref edge lay 4e-20 s beyond the
  present time, which a float sum could not reach, so the loop counted ref edges at one instant
  for ever. Fix: the ref edge's time is set, not summed, once the loop is within 1e-16 s.
- **Every ratio whose fdiv lags read as unlocked**: the last ref edge of a run has no fdiv edge
  yet, and its nearest fdiv edge was a whole period away (-20 ns), so "held within 50 ps"
  never held. Fix: a ref edge whose fdiv edge may still come is left out of the trace.
- **Negative per-phase delays were dropped**: an fdiv edge earlier than the divider's count
  could not be placed, so on a test plant of made-up delays the spur read -52 dBc where the
  delays as given make -45 dBc. Fix: the delays are taken from their least, a common shift
  that only moves the static error.
- **The model ran ahead of run settle** (the loop bench's transistors) by up to 31 % of the
  first error at tt, its vctrl rising twice as fast in the first cycles: it started C1's plate
  at vctrl's 0.907 V where the preset had left it near 0.900 V (the pump's first pulses lift
  vctrl above C1). Fix: the loop bench saves C1's plate (xlpf.z) and the model starts from it:
  11.5 % at tt. The zero-offset charge of the pump's switches (-0.95 fC a cycle at tt) is now in
  the model too, which put its static error at +13 ps against the transistors' +8 ps.

- **A relock's settled error taken in the wrong band**: a kept step can cross to a ratio for
  which a fresh search would pick another band, and the relock's target error came from that
  band's lock point (CI-6: relock 0.79 / 1.15 / 0.57 us). On the plant case with one band
  without gain two kept steps never came back. Fix: the new ratio's settled error in the band
  the relock keeps: 0.77 / 1.09 / 0.57 us on the same plants.

### the bench's measurements (benches/loop_parts.py, ring_noise.py, phase_delays.py)
- **loop_parts: the filter's fit failed** with negative parameters: the linear start's columns
  span six decades of s unscaled. Fix: scaled columns. Fitted to 1 GHz it was 6-10 % off and C2
  read low (the parasitics' series resistance halves their capacitance by 1 GHz): fitted to
  50 MHz.
- **loop_parts: reltol 1e-4** moved the pins' crossings by 2.6 ps between identical cases and
  the charge a cycle by 0.1 fC over step sizes; reltol 1e-5 with 100 ps steps agrees with 5 ps
  steps within 0.01 fC and is cheaper. ngspice's default gmin put +-2.6 pA on the pump's idle
  leakage at tt: gmin 1e-15 in the DC sweeps.
- **ring_noise: three ring copies in one deck** (twin, kicks and a second kick size) took 7.3 s
  to load against 1.4 s for one: two copies, the linearity checked by 4 fC kicks against the
  2 fC fit.
- **ring_noise: vss left floating** in the first noise decks: the bias block sat in its
  zero-current state and the pump read as off. Fix: vss tied to 0 in every top-level deck.
- **ring_noise: the resistors' noise was missed** (ngspice names it onoise_r.<path>_thermal);
  both name forms are read. Holding both ends of a 100 Ohm wire counted its noise twice over:
  the wires are taken noiseless (1.3 nV/rtHz, negligible).
- **ring_noise: buffer stages' timing windows** from 10 % of swing overcounted (0.58 ps, and
  1 ps for an AC-coupled node): the integration time is current / (gm x input slew), and the
  AC-coupled nodes count as slow noise only.
- **ring_noise: the bias lines' sensitivities read 3-5 ns after the offset** gave df/dvbn
  -2.1 GHz/V instead of the settled -1.6 at tt, and at ss the ring still drifted: read 18 ns
  after the step, against the twin's frequency.
- **ring_noise: the divider run's counter started anywhere** with one clock edge in reset:
  fdiv came 8 to 11 periods later and the ff run ended before the PFD's reset; rstb is held
  for 3.5 clock periods. The phase buffer's input wave was cut off where a repeated period ran
  past the data: a start with a whole period inside it.
- **phase_delays: one load per mismatch sample** costs 25 s of netlist expansion at tt, and an
  `alter` of the mismatch inside a paused transient moved a sample's ring by 0.5 % where a fresh
  run gave 5 %. Fix: the kit's mismatch terms (one Gaussian a device: delvto, the MiM's area
  factor, the poly's sheet factors) read from the kit's files for each instance, drawn by numpy
  with the seed and set by `alter` before each sample's own transient from its own operating
  point; their spread checked against the kit's own draws (rms 0.86-1.07 sigma at tt, seed 1).

### the model's fault
- **C2 drawn at C1/3, caught by phase_margin** (the issue's example): the model gives a least
  margin of 30.5 / 30.2 / 30.1 deg with it, but CI-5's sign-off refused the fault: the row
  phase_margin fails at ff without it (54.6 deg), so it can catch nothing. Fix: a slip that
  moves a row that holds at every corner, the filter's R drawn in the extra-high poly with the
  high poly's length (R x6.3): bandwidth 4.1-5.8 MHz against 1-4. A slip that makes R too small
  (drawn for the extra-high poly's sheet in the high poly, R x0.2) was tried first on the model:
  the loop's crossover then settles on C1 alone at about 1 MHz (0.98 / 0.86 / 1.15 MHz), too
  near the limit to be a sure catch.

### what the model found (signoff/pending)
- **Jitter: 81-106 ps rms against 12.** The ring's bias lines carry almost all of it: vbp
  (the replica's swing reference, 10 uA through R_sw from small mirror devices, about
  350 nV/rtHz at 1 MHz) and vbn (its diode) move the ring by 1-2.7 GHz/V, so their flicker
  sets L(1 MHz) near -68 dBc/Hz where the ring's own devices give -95.6 dBc/Hz. Not mended in
  this part (a circuit fix in the replica: the corners' review, circuits). Two scratch trials
  on the bias lines' noise alone (benches/ring_noise.py's bias run at tt, the replica changed in
  a copy, the ring's sensitivities as measured; 2026-12-21): a 5 pF MiM from vr to vdd (the swing
  reference filtered above about 0.5 MHz) made the frequency noise at 1 MHz worse, 3.59e5 to
  5.13e5 Hz^2/Hz: the bias block's own noise reaches both the tails' current and the swing
  reference and cancels in f ~ I / V_sw, and the filter breaks that; xmn0 and xmn1 drawn 16
  times larger (w 16, l 4) gave 2.53e5 (-1.5 dB), and then the replica's small devices lead
  (xmnd 33 %, xmrt 21 %, xmn1 14 %). About 20 dB is needed: the replica half and its OTA must
  grow by far, or the control must leave the bias lines.
- **Relock 1.09 us at ss and margin 54.6 deg at ff**, as design review R10 and R11 predicted
  (fc/fz with R C1, the parked preset's 0.45 pF on vctrl): the corners' review, circuits.


## The divider at ss, 1.71 V, -40 °C (junction areas and wire loads)

### benches
- **Cut-down cores held a capacitor alone on a net.** Once pll_core carried wire loads
  between blocks, a bench that leaves blocks out (the model's loop parts, the phases bench)
  kept a wire load whose every block was cut, and ngspice's operating point failed (singular
  matrix). Fix: a cut-down core leaves out a wire load whose net no kept block reaches
  (benches/run_deck.py, drop_dangling_loads).

### lockdet
- **The lock window grew to 557 / 564 ps at tt.** The window inverters' and the reset
  replica's own junctions and wires slowed them (787 / 807 ps at ss). Fix: the four window
  inverters at l = 0.445 µm (from 0.5 and 0.55): 422 / 431 ps at tt, 593 / 616 at ss,
  299 / 312 at ff.

### selector
- **The divider lost phase advances at ss, 1.71 V, -40 °C.** MUX0's transmission-gate tree
  passes a rising phase edge slowly there (the n halves stop near 0.6 V; the ss p halves
  finish it): about 250-295 ps against 128 ps for a falling edge, and upsizing the tree gained
  under 20 ps (self-loading). y0 reached the AND after y1, g came about 380 ps after
  ph(p+1), the select lines swapped after ph(p) fell, and the minimum-size successor logic
  (about 460 ps) let MUX1's register reload the old value: from a dead-pair start MUX1 stuck
  at MUX0 and every advance was lost (15.000 periods at k = 7). The same netlists also lost
  advances at ss, 125 °C in the loop bench's run ten_frac (15.748, 15.613, ...) and in the F1
  deck at ss (two periods short). Attempts (the divider bench's cold case): clk_sw from the
  tree's fast falling edge (the tree on the complement phases and one inverter) with MUX1's
  flops on an early clock from the tree's output and larger flops, successor logic and
  NAND3 mended the cold case and the divider bench at tt, ss and ff, but F1 at ss still lost
  advances (3) and the dead pairs fired g once with the AND's input falling slowly; a
  qualifier from a second, flat copy of MUX0 brought MUX1's deadline forward and lost
  advances again. The cause of F1's and ten_frac's misses: after an advance, MUX1's reload
  at clk_sw's fall sampled the old successor (the minimum-size successor logic, its slowest
  output through a NOR2's series p stack, did not settle with the added loads), so MUX1 =
  MUX0 and the next g wasted an advance; at -40 °C the sequencer also missed its first count
  (its load AOI22's output rose late after tc fell). Fix (sizes only, 468 transistors): the
  successor logic, MUX1's and the sequencer's master input switches and the load AOI22s' p
  stacks upsized. The divider divides right at tt, ss and ff, at the cold crossing and at the
  24 crossings of `make divider-crossings` (2026-12-23), but at ss, 1.71 V, -40 °C the
  advance path ended 18 ps after ph(p) fell and held only through the tree's lag, and in one
  mismatch sample at ss (the model bench's per-phase delays, sample 3) the divider stopped at
  ph4.
- **No advance-path margin at ss, 1.71 V, -40 °C (-18.5 ps).** MUX0's tree passes a rising
  phase edge slowly there (25-75 % in about 400 ps: the regular n halves stop well below
  vdd/2, the ss p halves are weak cold), and y0 is the AND's last input. Fix: the tree's n
  halves and the AND's y0 device as low-threshold fets (nfet_01v8_lvt): +24 ps cold, +50 ps at
  ss. The earlier g then met MUX0's minimum master switch before MUX1's step was in it (F1 at
  ss lost five advances): MUX0's flops' master input switches at twice minimum. A level
  restorer on y0 (the tree could not pull y0 down against it) and a low-trip buffer pair on y0
  into the AND (two more gate delays than it saved) did not help. Now +23.8 ps cold.
- **The divider stopped advancing under mismatch at ss** (the kit's sample 3, 800 MHz,
  8 + 7/8): the k-sequencer loaded 4 for k = 7. clk_sw is high for less than half the ring
  period there (about 480 ps of 1.2 ns), tc comes about 320 ps after clk_sw's rise, and the
  load AOI22s (n stack 0.64 µm) took about 190 ps to pass it, so two of the three bits missed
  the sequencer's masters. Fix: the load AOI22s' n stack at 1.26 µm.

### counter
- **N = 16 divided by 8 at 1 GHz, ss, 1.71 V, -40 °C.** After the reload to 16, bit 3's
  borrow (b2 -> b3 -> x3) came late and 16 stepped to 7. Fix: the borrow NOR Xb3's p stack
  from 1.26 to 2.0 µm: every N right at 1 GHz there, and at ss and ff.

### model (the row model_agreement)
- **The model missed the transistors by 34.6 / 7.9 / 37.6 % at tt / ss / ff** (limit 20)
  after the junction areas and the preset's mend. The pump steers its current between out and
  vbuf (a buffer holds vbuf at out); while a side conducts, its steered node rides on vctrl and
  leaves with its charge when the pulse ends, and the buffer, carrying the other side's whole
  dump current, lets vbuf stand up to 0.2 V off vctrl. With vctrl held (the model's DC sweeps
  and PFD runs) neither shows; with vctrl free a pulse leaves about a fifth less charge. The
  preset's mend took the other capacitance on vctrl from about 1 pF to 0.62 pF, so vctrl moves
  1.6 times as far in a pulse and the loss grew with it. Second, the pump's enable transient:
  cp_en's rise pulls the bias lines and the current overshoots by about 30 % near 20 ns, where
  the runs' first comparisons fall. Fix: loop_parts measures each side's charge loss per volt
  of vctrl's move with vctrl free (C_sw: 185 / 217 fF up / dn at tt) and the enable transient;
  the model puts C_sw on the node while a side conducts, the transient from the closing
  instant, and s_q = C2 / (C2 + C_sw) in the open loop: 12.76 / 4.84 / 11.47 %.
- **The pump table was set from the DC current.** With s_q about 0.76 the loop had 0.76 of the
  gain code 6 was chosen for: the model's phase margin at ff fell to 53.7° (limit 55) and fc
  to 1.3-1.7 MHz. Fix: the table at code 9 (fc = Icp s_q R Kvco / (2 pi N) = 2 MHz).

## The parked preset's leak at ff, 1.89 V, 125 °C (static phase error)

### preset (circuits/preset.spice) and the pump bench's hot case
- **The parked preset leaked 0.73 µA into vctrl at ff, 1.89 V, 125 °C.** With en low its
  output gates were parked on the far side, so XNo and XPo were fully on with their sources on
  vctrl, and only the short drain switches (Vgs = 0) stood between the rails and vctrl; the
  same inverted channels put about 0.5 pF on vctrl (design review R10). The pump bench ran ff
  at -40 °C only, where the leak is pA, and the leakage row gave ss alone (8.5 nA). The bench's
  hot case (ff models at 1.89 V and 125 °C, vctrl 0.66 V, 30 mismatch samples) read 198.5 ps
  worst, -155.4 ps nominal (the leak's -133.8 ps and the pump's own -21.6 ps). Fix: the enable
  switches sit between the output pair's sources and vctrl, off with their gates at the far
  rail (Vgs ≤ -0.45 V), and the pair's sources are parked at the rails behind them: -0.16 nA
  and about 27 fF off; the hot case 47.8 ps worst.
- **The moved switches' inner nodes floated.** With the switches off and the parked pair at
  zero current, the pair's sources had no DC footing at -40 °C, and the model bench's operating
  point of pll_core less its ring side failed (singular matrix). Fix: two minimum switches park
  them at the rails while en is low.
- **Copying the switches into the diodes' sources slowed the start.** Replicating the switches'
  drop in the bias diodes shared va's and vb's charge through the bias resistor at en (va fell
  from 1.71 to 0.91 V within 1 ns), and vctrl with the filter settled in 1,237 ns instead of
  882. Left out: the diodes keep their drain-side switches, and the drop moves the on-state
  residual by about 1 mV.

## Phase spacing with the ring at 400 MHz

### phase buffers and the phases bench
- **Phase spacing over 10 ps at 400 MHz under mismatch.** The phases bench ran the ring at
  800 MHz only; with the ring at 400 MHz (each sample's own band, 30 samples at tt) seeds 7
  and 9 gave 11.2 and 10.7 ps, and at 800 MHz seed 7 gave 11.6 ps once the junctions and wire
  loads were in (9.1 ps without mismatch). Cause: each phase followed one single-ended ring
  edge, the rising one, which the stage's symmetric load pulls up and whose mismatch share
  grows with the period (10.5 ps at 400 MHz for seed 7 on the ring's own waveforms, 6.9 at
  800); the buffers' own delay spread (about 2 ps σ at 400 MHz) and, at 800 MHz, the
  selector's load and MUX1's kick on a weak output stage added to it. Attempt 1 (kept):
  keepers between the two sides as strong as the second inverter, so each phase's edge is the
  mean of the ring's rising edge on one side and its falling edge on the other, and a 6/3
  output driver from a 3/3 pre-driver (0.87 mW more for the four at 800 MHz, tt): seed 7
  2.76 / 6.24 ps, seed 9 3.20 / 4.49 ps at 800 / 400 MHz, but six of 30 samples still over
  10 ps at 400 MHz (worst 13.95 ps). In seeds 15, 19 and 26 the ring alone gives 10.6-12.6 ps
  (an ideal follower of both sides' mean), most likely the ring's input pair (5/0.15 µm):
  its offset moves both outputs' switching alike and converts to time through an input slope
  that halves at 400 MHz.
- **Attempt 3: the buffers' second inverter and keepers at l = 0.3 µm, four times their area**
  (30 samples at tt, 2026-12-23): 400 MHz mean 7.72 to 5.71 ps, but seed 21 11.37 ps (400)
  and 10.07 (800) and seed 26 10.24 ps: the rest is the ring's own share. Left out.
- **Attempt 2 with attempt 3: the ring's input pair at 10/0.3 µm** (same W/L, four times the
  area; the bank's 27 fF pad removed, since the pair's gate load is larger than the pad, and
  the bands move by about a code): 30 samples at tt worst 9.26 ps (800 MHz) and 8.24 ps
  (400 MHz), the ring's ranges held (overlap at ss 6.73 to 5.63 %), jitter at ss as before
  (98.9 against 98.7 ps, same snapshot). But the buffers' delay doubled (ring to phase about
  340 ps at 800 MHz, tt) and their edges into the selector slowed: the divider bench's cold
  case (ss, 1.71 V, -40 °C) lost advances again (count_errors_cold 2, dead_state_errors_cold
  1). Left out.
- **Attempt 2 alone, on attempt 1's buffers:** the divider's cold case holds (advance margin
  20.9 ps), but seed 9 gives 10.83 ps at 400 MHz (the first 12 samples run: worst 10.83, the
  others 4.3-8.6 ps). Left out. The row stands at attempt 1's 13.95 ps.

### phases bench
- **Samples gave no 800 MHz figure.** The main run had a fixed length (reset and N + 8 ring
  periods), but under mismatch the divider's first count after reset ends up to three periods
  late (rstb rising near a clk_sw edge) or six early: in CI seeds 13 and 20 gave no figure.
  Fix: the deck stops a little after MUX0's burst of seven moves, with room for a whole late
  count, and takes the next burst when the first comes too soon after reset.
