# Phase-domain model

`model/drumbeat_model.py` is drumbeat-ring's phase-domain model: one Python file (numpy only)
that reads like the loop's equations. It measures nothing. It runs on a **plant**, a dict of the
blocks as measured at one corner:

- by the model bench, `benches/drumbeat.py model` (signoff's bench `model`, at tt, ss and ff; by
  hand `make model CORNER=tt`), which writes the plant to `plant.json` in its work folder;
- or from a plant case in `tests/cases/` (the logic bench's plants, design review F7), written by
  `benches/plant_cases.py` (`make plant-cases`).

`python3 model/drumbeat_model.py PLANT.json` prints every figure of a plant. Every figure the
model gives is the model's: the bench's log says so, and the README's results table marks it.

## What the plant holds, and where the model bench measures it

| part | what | measured by (at the corner, transistors) |
|---|---|---|
| ring | every band's frequency at vctrl = vdd/2; the tuning shape f(v)/f(vdd/2) of bands 0, 16 and 31 at 0.25, 0.45, vdd/2 - 0.225, vdd/2, vdd/2 + 0.225, vdd - 0.45 and vdd - 0.25 V (the window's ends and 0.2 V beyond them, design review R23); other bands take the shape straight between those | the search deck of the loop bench (bias, replica, ring, four phase buffers), two sessions side by side |
| pump | up and down currents against vctrl at every code 0..15, and the leakage with both off, 0.25 V .. vdd - 0.25 V | DC sweeps of bias and cp (benches/loop_parts.py) |
| pfd | the minimum pulse (both outputs high after the later edge), and the net charge per cycle at zero offset at three vctrl points | a transient of pll_core less its ring side, ref and fb through kit clock buffers |
| pump's enable transient | each side's current against the time since cp_en's edge, as a share off its DC value, to 200 ns | the same deck, vctrl held at vdd/2, one side held on by a lone ref or fb edge, cp_en raised |
| pump's steered node | C_sw of each side: the charge a pulse loses, against the DC currents over the same widths at the same vctrl(t), per volt that vctrl moves from the leading side's rising edge to the reset's end | the same deck with vctrl free on its own node (filter, parked preset, replica's input) from vdd/2, fb 1 ns behind ref (up) and 1 ns ahead (dn) |
| filter | R, C1, and the capacitance on vctrl besides C1 (C2, the parked preset, the pump's output, the replica's input) | `.ac` of the vctrl node as pll_core loads it, fitted |
| delays | the divider's per-phase delay errors e_p (clk_sw's rising edge while MUX0 passes phase p, from the ring's ideal phase), nominal and five mismatch samples | pll_core open loop at 800 MHz, one run for the nominal and one for the samples (benches/phase_delays.py; the second review's case 2) |
| noise | the ring's free-running phase noise by device group (impulse sensitivity from charge kicks, `.noise` at the cycle's bias points) and its bias lines' FM; the phase buffers' and outbuf's floor; divider and PFD edge noise; the pump's current noise | benches/ring_noise.py, at the 800 MHz band |

## The loop, as the model sees it

- **Open loop** (phase margin, bandwidth): G(s) = Icp s_q Kvco Z(s) / (N s) exp(-s T_ref / 2), Kvco in
  Hz/V (so fc = Icp s_q R Kvco / (2 pi N)), Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2))),
  the reference's sampling delay T_ref/2; s_q = C2 / (C2 + C_sw), C_sw the mean of the two sides':
  the share of a short pulse's charge that stays on vctrl (see the pump's steered node below). Each ratio in the band the logic's search picks (binary
  over the five band bits at vdd/2, then the nearer of two centres), at the pump table's code,
  at the vctrl where the band runs at the target: Kvco is the band's slope there, Icp the mean
  of the measured up and down currents there.
- **Event-driven loop** (lock, relock, the fractional spur, the comparison with the transistors):
  a tristate PFD whose outputs stay high for the measured minimum pulse after the later edge;
  the pump's measured currents at the present vctrl, and the measured extra charge at zero offset
  delivered at each reset; the pump's steered node (pc on the up side, nc on the dn side: current
  steering, each held at vbuf = vctrl by a buffer while its side dumps) rides on vctrl while its
  side conducts, so the node's capacitance is C2 + C_sw of the side that led the pulse from its
  rising edge to the reset's end, and the steered node leaves with its charge then: a pulse over
  which vctrl moves by dv leaves C_sw dv less on the node than the DC currents give (about a fifth
  of the charge at every corner, from 0.2 ns to 1.5 ns pulses at tt); after cp_en rises (the loop's closing),
  each side's current carries the pump's measured enable transient, I(v) (1 + g(t - t_en)) (the
  code switches turning on pull the pump's bias lines, which recover over about 100 ns: -100 % at
  the edge, about +30 % at 20 ns, within 0.2 % from 160 ns), in the comparison with the
  transistors (the runs' closing instant is known; the model's own lock runs start without it); the filter solved exactly between edges; the ring's phase integrated
  over the exact vctrl(t) (one exact step between pulses, 50 ps steps while a pump side is on);
  the divider: fdiv rises each time the ring's phase has gone on by N + k/8 cycles, plus the
  delay error of the phase MUX0 passes (p moves on by k each reference cycle).
- **Lock** (row lock_time): every ratio from preset codes, vctrl and C1 at vdd/2, from the two
  extreme first errors that the logic's loop closing leaves (design review R9: the divider's
  reset released 0 .. 1 ns after a ref edge (the delay of the logic's flip-flop and buffer,
  assumed: the logic is not built), the counter's first fdiv edge N - 1 + u ring cycles later
  with u anywhere in [0, 1), no phase advance in the first cycle; the PFD compares it with the
  next ref edge). Lock is the first reference edge from which the error stays within 50 ps of the
  ratio's settled error for 0.5 us (the loop bench's rule).
- **Relock** (row relock_time): from lock, every 1/8 step of the ratio that the logic keeps in its
  band (its target lies inside both of the band's end frequencies, at 0.45 V and vdd - 0.45 V,
  by a fifth of the band's span: design review R6, R23), written on ref's falling edge and taking
  effect at the next fdiv edge; vctrl is left alone (F4). The time from the write to the error
  back within 50 ps, held.
- **Noise** (row jitter): each source's phase noise at clk_out, in integer mode, shaped by the
  loop: the ring's groups and its bias lines times |1/(1+G)|^2 (measured at the 800 MHz band and
  taken to every band as the same time jitter: the bank slows the ring and adds charge alike);
  the filter resistor's 4kTR through C2's divider and Kvco, times |1/(1+G)|^2; the pump's current
  noise while both sides are on for the minimum pulse each cycle (scaled with the code's current),
  the divider's and PFD's edge noise, and the reference, times |H|^2; the phase buffers and
  outbuf after the loop. Integrated over 10 kHz - 25 MHz; the worst N is the figure and the log
  gives each source's share. **The reference is assumed** (the IP does not make it): a 50 MHz
  crystal oscillator with L = -130 dBc/Hz at 1 kHz falling as 1/f^3 to -150 dBc/Hz.
- **Fractional spur** (stretch row frac_spur): k = 1, every N, the loop in lock with the measured
  per-phase delays (nominal and each mismatch sample), the ring's phase at each ref edge over 16
  patterns of 8 reference cycles, its line taken out; each harmonic of 6.25 MHz is a phase
  modulation beta, a sideband beta/2. The worst N and the worst sample are the figure.

## Design constants the model holds for the logic

- The pump table, `PUMP_TABLE`: one code a band (the logic's 32 reset values, which the datasheet
  gives). Kvco / f is about 0.25-0.27 /V in every band at tt and N follows f, so one code serves
  every band; with the share of a pulse's charge that stays on vctrl (s_q = C2 / (C2 + C_sw), about
  0.76 at each corner) code 9 makes fc about 2 MHz.
- The band search and the keep rule, as the architecture's Logic section gives them.

## The comparison with the transistors (row model_agreement)

The loop bench's mode `loop` runs the model from the same start as its run settle (vcodiv through
the ring deck's table) and its run ten (the ring deck's table times the ring measured in
pll_core over the run), with the pump, PFD and filter measured in the same bench
(benches/loop_parts.py): the same first ref edge, first error, vctrl and C1's plate. model_error_pct
is the greatest cycle-by-cycle difference of the two phase-error traces as a share of the first
error, the worse of the two runs.

## Rules it keeps (docs/review.md)

- Fractional spur (second review, case 2): the per-phase delays come from a short fixed-seed
  mismatch run at the corner, and the worst sample's spur is reported.
- Lock window (second review, case 3): 400 ps nominal, as lockdet; the model's lock is the loop
  bench's 50 ps rule.
- Relock (design review R6, R23; second review case 1): only the steps the logic keeps in its band.
- Lock time (design review R9): from the worst first error the logic's loop closing leaves.
