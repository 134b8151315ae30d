# Review table

Each finding of the plan's reviews, with the run that covers it, or the part that will. The first
review (findings F1..F9) is the design review of the plan, before any circuit; its fixes are in the
architecture. The second review (cases 1..3) came later, also from reading the plan and the
specification. "Run" names a deck under benches/ and the command that runs it; the results are in
the section named, with the run that made them.

## Design review (F1..F9)

| finding | what it was | covered by | state |
|---|---|---|---|
| F1 shared pointer re-clocks itself | one pointer for MUX0 and MUX1, clocked by MUX1 | circuits/selector.spice (own one-hot registers; MUX0's on g's rising edge, MUX1's on g's falling edge); run benches/f1_divider.sp (`make f1`), selector and counter as transistors with ideal phases near 400 and 800 MHz, k = 0..7 | see Runs |
| F2 replica stops the ring and reverses the loop | vbp = vctrl turns the loads off in the upper window, Kvco negative | circuits/replica.spice (fixed swing, vctrl trims part of the tail); run benches/ring.sp (`make f2f3`, signoff bench ring): tuning over the whole window, monotonic, positive gain | see Runs |
| F3 sixteen bands can't cover both ss and ff | bank span too small | 5-bit bank in circuits/ring.spice; benches/ring.sp: rows range_low, range_high, band_overlap at every corner in signoff | see Runs |
| F4 relock after a 1/8 step misses 1 µs | zero at fc/5.5 | lpf zero at fc/3.5, C2 = C1/50 (circuits/lpf.spice); the model rows relock_time and phase_margin and the logic's relock window come with the model and the logic | model, logic not built (signoff/pending) |
| F5 register writes land on the divider's reload | ratio bits change at the reload | counter self-starting from any loaded value (benches/counter.sp, case that changes n while running); the one-word write on ref's falling edge comes with the logic | logic not built (signoff/pending) |
| F6 the lock detector can't see a leading feedback | sampling after ref misses fb leading | circuits/lockdet.spice measures the width of (up OR dn) against a replica of the PFD's reset delay plus the window; run benches/f6_lockdet.sp (`make f6`): fb leading and lagging by 0, ±60 ps, ±2 ns | see Runs |
| F7 the model in the logic bench had no source | logic bench without parameters | plant cases in tests/cases/ from a committed generator, with the logic bench | logic, model not built (signoff/pending) |
| F8 the whole-transistor loop may pass 30 minutes | cost | the loop run's time at tt, measured first: docs/cost.md; it does (70 minutes), so the loop bench makes the specification's two runs (benches/drumbeat.py: settling with ring and dividers as one fitted bench model, benches/behav/vcodiv.spice; ten cycles on transistors) | see docs/cost.md |
| F9 a wrong kit fact | nfet_01v8_lvt's limit is on width | every nfet_01v8_lvt in circuits/ has w ≥ 0.42 µm | held in the circuits |

## Second review (cases 1..3)

| case | held for the plan? | what was done | state |
|---|---|---|---|
| 1 legal 1/8 steps walk the loop out of its band's window | yes: a band spans about ±8% over the window, six steps at N = 8 are +9.4% | rule written into the logic's description (rtl/README.md): keep the band's centre count; a new ratio more than 6% from it starts a band search, else vctrl is left alone | not built yet (logic); signoff/pending |
| 2 the fractional-spur figure leaves out phase mismatch | yes: the plan's model reads no mismatch of the phases | rule written into the model's description (model/README.md): per-phase delays from a short fixed-seed mismatch run, worst sample's spur | not built yet (model); signoff/pending |
| 3 the lock window had no value | yes: "the window" had no width in the plan | window set to 400 ps nominal, at least 250 ps over corners (circuits/lockdet.spice); run benches/f6_lockdet.sp measures both thresholds; rule written into the logic's and model's descriptions | see Runs |

## Runs

Each figure below names its run; all on 2026-12-20, ngspice 45, one thread, schematics with the
ring's wire-load capacitors. "signoff" runs are rows of signoff/drumbeat.toml (the project's own
rows for F1 and F6, the specification's for F2 and F3) and run at tt, ss and ff in CI.

| finding | run | tt | ss | ff |
|---|---|---|---|---|
| F1 | `python3 benches/run_deck.py benches/f1_divider.sp --corner C` (signoff bench f1): count_errors / min_pulse_ps | 0 / 574 ps | 0 / 569 ps (selector before its last input reordering) | 0 / 589 ps |
| F1 | MUX1's register moves on g's falling edge: delay from g falling to MUX1's select changing, every advance of an 800 MHz, k = 7 run (scratch deck of the selector's design, not committed) | 168-229 ps | 208-294 ps | 142-183 ps |
| F2 | `benches/ring.sp` (signoff bench ring): monotonic_errors, Kvco over bands (positive) | 0, 68-290 MHz/V | 0, 40-166 MHz/V | 0, 106-444 MHz/V |
| F3 | `benches/ring.sp`: f_min / f_max / overlap_min / bank span | 254 / 1225 MHz / 12.4% / 4.82 | 192 / 904 MHz / 5.7% / 4.70 | 331 / 1617 MHz / 18.7% / 4.89 |
| F3 | ring speed ratio ff/ss at vdd/2: 1.70 (code 0) to 1.88 (code 31); 2 × 1.88 × 1.15 = 4.33, below every corner's span | | | |
| F5 | `benches/counter.sp` (signoff bench counter): count_errors, recover_cycles after a change of N mid-count (15 → 16; a reload caught at 00000 or 11111 gives one period of 19 or 18, then N) | 0, 1 | 0, 1 | 0, 1 |
| F6 | `benches/f6_lockdet.sp` (signoff bench lockdet): lockdet_errors (0, ±60 ps read in lock, ±2 ns out) | 0 | 0 | 0 |
| case 3 | `benches/f6_lockdet.sp`: window_lead_ps / window_lag_ps (rows lock_window_lead, lock_window_lag: at least 250 ps) | 419 / 429 | 577 / 595 | 298 / 302 |
| F8 | docs/cost.md: the whole-transistor loop at tt | 70 minutes of main run | not run | not run |
| F8 | the loop bench's two runs in signoff run S2 (README), settle / ten, under the load of six to nine other runs | 526 s / 439 s | 537 s / 401 s | 452 s / 635 s |

These are the helpers' design runs of the first cut, by the commands shown; the signoff run
that CI makes repeats the signoff benches at every corner, and its report is the record.

## Departures from the plan's wording

- **The selector's registers hold the phase index in Gray code, not one-hot.** MUX0 and MUX1
  each keep their own register (F1's fix), MUX0's moving on g's rising edge and MUX1's on g's
  falling edge, as planned. A 3-bit Gray register has no illegal state, so the selector
  recovers from any power-up state (a one-hot register that wakes up empty stops clk_sw for
  good, and with k = 0 it is never clocked to repair itself), and each step changes one select
  line of MUX0's transmission-gate tree, between two branches that are both high: glitch-free
  with no decoder in the fast path. MUX1 decodes its register into a flat one-hot 8:1 mux; its
  glitches at a select change fall while clk_sw is low and the AND masks them.
