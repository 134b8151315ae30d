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
| F8 the whole-transistor loop may pass 30 minutes | cost | the loop run's time at tt, measured first: docs/cost.md | see docs/cost.md |
| F9 a wrong kit fact | nfet_01v8_lvt's limit is on width | every nfet_01v8_lvt in circuits/ has w ≥ 0.42 µm | held in the circuits |

## Second review (cases 1..3)

| case | held for the plan? | what was done | state |
|---|---|---|---|
| 1 legal 1/8 steps walk the loop out of its band's window | yes: a band spans about ±8% over the window, six steps at N = 8 are +9.4% | rule written into the logic's description (rtl/README.md): keep the band's centre count; a new ratio more than 6% from it starts a band search, else vctrl is left alone | not built yet (logic); signoff/pending |
| 2 the fractional-spur figure leaves out phase mismatch | yes: the plan's model reads no mismatch of the phases | rule written into the model's description (model/README.md): per-phase delays from a short fixed-seed mismatch run, worst sample's spur | not built yet (model); signoff/pending |
| 3 the lock window had no value | yes: "the window" had no width in the plan | window set to 400 ps nominal, at least 250 ps over corners (circuits/lockdet.spice); run benches/f6_lockdet.sp measures both thresholds; rule written into the logic's and model's descriptions | see Runs |

## Runs
