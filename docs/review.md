# Review table

Each finding of the reviews, with the test or run that covers it, or the part that will. The
first review (findings F1..F9) is the design review of the plan, before any circuit; its fixes
are in the architecture. The second review (cases 1..3) also read the plan and the
specification. The review of the first loop (R1..R9) read the landed loop, its benches and its
CI. "Bench" names a bench of signoff/drumbeat.toml, which CI runs at tt, ss and ff (rows with
30 samples: at tt, seeds 1..30); its figures are in the README's results table, with the run
that made them.

## Design review (F1..F9)

| finding | what it was | covered by | state |
|---|---|---|---|
| F1 shared pointer re-clocks itself | one pointer for MUX0 and MUX1, clocked by MUX1 | circuits/selector.spice (own Gray registers: MUX0's on g's rising edge; MUX1's loads gray(MUX0 + 1) on clk_sw's falling edge, R3); bench f1 (benches/f1_divider.sp, `make f1`): selector and counter as transistors with ideal phases near 400 and 800 MHz, k = 0..7, own rows divider_ideal_count, divider_ideal_pulse; bench divider (benches/divider.py): the same with the transistor ring and phase buffers, rows divider_count, divider_glitch | met at tt, ss, ff (README) |
| F2 replica stops the ring and reverses the loop | vbp = vctrl turns the loads off in the upper window, Kvco negative | circuits/replica.spice (fixed swing, vctrl trims part of the tail); bench ring (benches/ring.py, `make f2f3`): tuning over the whole window, monotonic_errors, positive gain | met at tt, ss, ff (README) |
| F3 sixteen bands can't cover both ss and ff | bank span too small | 5-bit bank in circuits/ring.spice; bench ring: rows range_low, range_high, band_overlap | met at tt, ss, ff (README) |
| F4 relock after a 1/8 step misses 1 µs | zero at fc/5.5 | lpf zero at fc/3.5, C2 = C1/50 (circuits/lpf.spice); bench model (model/drumbeat_model.py on a plant measured at the corner, `make model`): rows relock_time (every 1/8 step the logic keeps in its band) and phase_margin (every ratio with the sampling delay); the logic's relock window comes with the logic | model built: relock 0.77 / 1.09 / 0.57 µs and margin 58.6 / 61.2 / 54.6° at tt / ss / ff (CI-7): relock at ss and margin at ff not met, as design review R10 and R11 found (signoff/pending; the corners' review mends them); logic not built |
| F5 register writes land on the divider's reload | ratio bits change at the reload | counter self-starting from any loaded value (bench counter, benches/counter.sp: a change of N while running, at the reload with 00000 and 11111 caught); the one-word write on ref's falling edge comes with the logic | counter met; logic not built (signoff/pending) |
| F6 the lock detector can't see a leading feedback | sampling after ref misses fb leading | circuits/lockdet.spice measures the width of (up OR dn) against a replica of the PFD's reset delay plus the window; bench lockdet (benches/f6_lockdet.sp, `make f6`): fb leading and lagging by 0, ±60 ps, ±2 ns, own row lockdet_reads | met at tt, ss, ff (README) |
| F7 the model in the logic bench had no source | logic bench without parameters | plant cases tests/cases/plant_tt.json, _ss, _ff (the model bench's plants) and three where calibration can't succeed (plant_above_fastest, plant_below_slowest, plant_no_gain), written by benches/plant_cases.py (`make plant-cases`); the logic bench runs on them when the logic is built | plant cases written (from the model bench's runs in CI-5, the same plants as CI-7's); logic not built (signoff/pending) |
| F8 the whole-transistor loop may pass 30 minutes | cost | measured first (docs/cost.md: 70 minutes at tt), so bench loop makes the specification's two runs (benches/drumbeat.py: settling with ring and dividers as one fitted bench model, benches/behav/vcodiv.spice; ten cycles on transistors at 16 + 0 and 15 + 7/8) | docs/cost.md |
| F9 a wrong kit fact | nfet_01v8_lvt's limit is on width | every nfet_01v8_lvt in circuits/ has w ≥ 0.42 µm | held in the circuits |

## Second review (cases 1..3)

| case | held for the plan? | what was done | state |
|---|---|---|---|
| 1 legal 1/8 steps walk the loop out of its band's window | yes: a band spans about ±8% over the window, six steps at N = 8 are +9.4% | rule written into the logic's description (rtl/README.md), as R6 amended it: the band search stores the band's counts at both ends of the window; a new target inside both ends by the keep margin keeps the band, any other starts a search; the model's relock row steps only where the band is kept (the margin a fifth of the band's span, as design review R23 amended the 3%) | model: the relock row keeps the rule (127-128 kept steps a corner); logic not built (signoff/pending) |
| 2 the fractional-spur figure leaves out phase mismatch | yes: the plan's model reads no mismatch of the phases | bench model: the divider's per-phase delays from pll_core open loop at 800 MHz, nominal and five mismatch samples in one ngspice run (benches/phase_delays.py); the model's frac_spur_dbc is the worst over N at k = 1 and over the samples | met: -51.3 / -53.7 / -47.3 dBc at tt / ss / ff (stretch row, limit -40; CI-7) |
| 3 the lock window had no value | yes: "the window" had no width in the plan | window set to 400 ps nominal, at least 250 ps over corners (circuits/lockdet.spice); bench lockdet measures both thresholds (own rows lock_window_lead, lock_window_lag); rule written into the logic's and model's descriptions | met at tt, ss, ff without mismatch (README); under mismatch not measured (signoff/pending: lock-window-mismatch) |

## Review of the first loop (R1..R9)

| finding | what it was | covered by | state |
|---|---|---|---|
| R1 the ring's off bank plates float | an off plate had no DC path, so the ring's frequency depended on how it started and crept for microseconds | each off plate held at the node's level by a small PMOS gated by its bit (circuits/ring.spice), the bank re-tuned (docs/ring_bank.md); bench ring reads the settled ring from two starts (own row ring_start_agreement, at most 0.2%) and rows range_low, range_high, band_overlap (overlap ≥ 6% at ss and ff as the design target); bench loop prints the ring deck's agreement with pll_core at the same vctrl (own row ring_deck_agreement, at most 0.2%) and no longer scales its table | README |
| R2 the phase switching never ran in a closed transistor loop | run ten was at 16 + 0 only | bench loop's run ten_frac at 15 + 7/8, started in lock, every block as transistors, beside run ten at 16 + 0: own rows loop_ten_frac_count, loop_ten_frac_sign (and loop_ten_count, loop_ten_sign) | README |
| R3 the selector's dead state | MUX1 four phases ahead of MUX0 stopped g for good | MUX1's register loads gray(MUX0 + 1) on each falling edge of clk_sw (circuits/selector.spice); bench divider starts every run without reset from MUX1 = MUX0 + 4 and + 5 near 400 and 800 MHz and must divide right in the third period: own row divider_dead_state, at tt, ss and ff | README |
| R4 outbuf loads ph0 alone | a static load difference of about 7-10 ps on ph0 | outbuf_load (outbuf's first stage and its load) on ph1..ph7 in circuits/pll_core.spice; bench phases (benches/phases.py) loads each phase as pll_core does: row phase_spacing (30 samples at tt) and own row phase_spacing_corners (tt, ss, ff without mismatch) | README |
| R5 benches fed ideal clocks and light loads | 0 Ω sources with 40-50 ps edges, light loads | every code and clock of the decks and scripts enters through a kit cell (sky130_fd_sc_hd__buf_2 or clkbuf_4) and a 100 Ω / 10 fF wire from 200 ps-edge sources; phases from the transistor ring and phase buffers in benches divider and phases; the lockdet deck's PFD loaded by the pump (benches/f6_lockdet.sp); bench loop's ref through a kit cell | each bench's deck |
| R6 the 6% re-search rule left about 1% of tuning at ss | centre count and 6% rule | rule rewritten in rtl/README.md and model/README.md (counts at both ends of the window; the keep margin a fifth of the band's span since R23); the model's relock row (bench model) steps only where the band is kept; the logic bench's cases at a band's ends come with the logic | model built (relock row as F4 above); logic not built (signoff/pending) |
| R7 CI fragile, would pass 120 minutes | the loop bench at ff passed its 60 minutes on a slower machine | runs no longer than their figures need, no in-core run, runs of a corner side by side, 12.5 ps steps at ff, searches that bracket the band in a few readings, the decks' cases in parallel parts (docs/failures.md, docs/cost.md: what each bench runs); every bench's time per corner in docs/cost.md from the last CI run and alone at ff; CI's own time; bench model measures only what the model's figures need (every band's centre and three bands' tuning shapes on the search deck, the pump by DC sweeps, the filter by one .ac, the noise at one band, five mismatch samples in one ngspice run) | met as R7 asks it: CI-4 took 47.2 minutes (2,834 s, within 60) and every bench run alone at ff is within a third of its bound (the loop bench at ff 13.3 minutes, within R7's 15); the times under CI's load are recorded in docs/cost.md, not gated; CI's CPU budget (design review R19, R21) is the next part's (signoff/pending: ci-cpu) |
| R8 nothing showed inlock in the closed loop | the loop bench never read inlock | bench loop counts the reference cycles from 32 after the lock instant to the end where inlock is 0 (own row loop_inlock, max 0) | README |
| R9 lock shown from one start only | 1 ns start with a cleared PFD | the logic releases the divider's reset on a ref edge when it closes the loop (rtl/README.md); the model's lock_time_us (bench model) starts, for every ratio, from the two extreme first errors that release leaves (the release 0 or 1 ns after the edge: the logic's flip-flop and buffer, assumed until the logic is built; the ring at either end of its cycle) | model: worst lock 0.88 / 1.30 / 0.92 µs at tt / ss / ff (CI-7; limit 3); logic not built (signoff/pending) |

## Reviews of the corners, their fixes and the model (R10..R38)

These findings change the plan; the issues that carry them (the corners' circuits and checks,
CI on two cores with the model's repairs, the low-noise bias) are not built yet, so most stand
open in signoff/pending under their own rows or the rows they touch. What covers each today:

| finding | covered by | state |
|---|---|---|
| R10 the parked preset loads vctrl with about 0.5 pF | the preset's switches between its output pair's sources and vctrl (circuits/preset.spice): about 27 fF off; bench model reads the capacitance on vctrl (loop_parts) | 0.55-0.69 pF besides C1 (C1/40, not C1/50: signoff/pending, vctrl-capacitance) |
| R11 a fixed filter zero can't hold margin at ff and relock at ss | not built (Icp·R held, the fast gear) | relock at ss not met (signoff/pending) |
| R12 nothing sets vctrl to the window's ends | not built (preset levels lo, hi) | open |
| R13 the range is not run at the crossings | bench divider's cold case and `make divider-crossings` (the divider only); the ring's range not run there | open for the ring |
| R14 phase spacing under mismatch at tt only | not built (the 30 samples run at tt) | open |
| R15 two findings printed and never judged | not built | open |
| R16 every bench's own .spiceinit hides signoff's | not built (benches/corner.py's benches begin with signoff's; the others not) | open |
| R17 the measurement code has no tests | not built | open |
| R18 a pump mismatch sample mixes two draws | not built | open |
| R19 CI would not finish on 2 cores | not built | signoff/pending, ci-cpu |
| R20 clk_out above 800 MHz during a search | not built (the clock gate) | open |
| R21 the CPU budget alone does not end CI on 2 cores | not built (cores from the affinity mask) | signoff/pending, ci-cpu |
| R22 a follower can't reach the window's ends | not built | open |
| R23 the 3% keep margin is too thin | the keep margin a fifth of the band's counted span in model/README.md, rtl/README.md and the model's relock row; the pump bench's hot case at the rule's lowest resting point | model: met; logic not built |
| R24 a dead fast gear passes every row | not built (no fast gear yet) | open |
| R25 the ring's bias lines set the jitter | not built (the low-noise bias) | jitter not met (signoff/pending) |
| R26 the phase margin wraps | not built | open |
| R27 the plant cases are stale | plant cases regenerated from the model bench's plants on these circuits (make plant-cases); `make test` does not run them yet | open in part |
| R28 the model's agreement figure can't see the ring | not built | open |
| R29 the fractional spur takes edges out of order | not built | open |
| R30 the transistor loop runs at an unused pump code | not built | open |
| R31 the model fault reruns runs its row does not need | not built | open |
| R32 figures name a run that did not make them | the README's figures name their runs | README |
| R33 the ff margin verdict lies in the interpolation | not built | open |
| R34 CI can't land on fewer than 8 cores | not built | signoff/pending, ci-cpu |
| R35 the replica loop's own devices give about 43 ps | not built (the low-noise bias) | open |
| R36 the replica's tracking lag is missing from the margin | not built | open |
| R37 the cores are counted twice | not built | signoff/pending, ci-cpu |
| R38 the budgets and the 2-core bound do not fit | not built | signoff/pending, ci-cpu |

## Faults found after the model landed

| fault | covered by | state |
|---|---|---|
| divider lost advances at ss, 1.71 V, -40 °C with junction areas | every device's areas and wire loads; selector: tree's n halves and y0's AND device low-threshold, master switches and sequencer loads resized; counter's borrow NOR; bench divider's cold case, `make divider-crossings` | met at tt, ss, ff, cold (advance margin 23.8 ps), 24 crossings, mismatch sample 3 at ss (README) |
| model missed the transistor loop by 35-38 % | loop_parts measures the pump's charge loss with vctrl free (C_sw) and its enable transient; the model carries both; pump table at code 9 | met: model_error_pct 12.76 / 4.84 / 11.47 % (loop bench by hand) |
| parked preset leaked 0.73 µA into vctrl at ff, 1.89 V, 125 °C | preset's switches between the pair's sources and vctrl; bench pump's hot case, 30 samples (own row static_phase_error_hot) | met: 47.8 ps worst |
| phase spacing over 10 ps at 400 MHz under mismatch | bench phases at 800 and 400 MHz, every sample measured (own row phase_spacing_400); phase buffers' keepers; attempts 2 and 3 left out (docs/failures.md) | not met: 13.95 ps after three attempts (signoff/pending) |

## Departures from the plan's wording

- **The selector's registers hold the phase index in Gray code, not one-hot.** MUX0 and MUX1
  each keep their own register (F1's fix). MUX0's moves on g's rising edge, as planned; MUX1's
  loads gray(MUX0 + 1) on each falling edge of clk_sw (R3's fix, in place of the plan's g
  falling edge), so whatever state MUX1 wakes up in, it is one phase ahead of MUX0 after the
  first cycle of clk_sw. A 3-bit Gray register has no illegal code (a one-hot register that
  wakes up empty stops clk_sw for good, and with k = 0 it is never clocked to repair itself),
  and each step changes one select line of MUX0's transmission-gate tree, between two branches
  that are both high: glitch-free with no decoder in the fast path. MUX1 decodes its register
  into a flat one-hot 8:1 mux; its glitches at a select change fall while clk_sw is low and the
  AND masks them.
- **The phase buffers take about 2.5 mW for four at 800 MHz (tt), not about 2 mW.** Each side
  is a chain of AC-coupled, self-biased inverters (circuits/phasebuf.spice) so that a phase
  follows the centre of its ring output and the devices' offsets move a bias, not an edge: the
  row phase_spacing needs it (docs/failures.md). The self-biased inverters draw their current
  at their trip points; the loop's power at tt stays well inside 14 mW (README).
