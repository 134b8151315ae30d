# drumbeat-ring

drumbeat-ring is a 400-800 MHz fractional-N ring PLL for SKY130 (sky130A, 1.8 V ±5%, -40 to
125 °C), made as product IP: the core clock of a many-core accelerator. A 50 MHz reference
is multiplied by N + k/8 (N = 8..16, k = 0..7, 6.25 MHz steps). The oscillator is a
four-stage differential ring with replica-biased symmetric loads and a 5-bit capacitor bank.
Its eight phases feed a glitch-free phase-switching divider: in each reference cycle a
look-ahead multiplexer advances the selected phase k times, one phase at a time, so every
reference cycle is the same. A tristate PFD, a cascode charge pump with a 4-bit current DAC, a
second-order RC filter, a lock detector, a bandgap-free bias and a CMOS output buffer complete
the loop. The analog blocks are hand-written SPICE subcircuits on the kit's devices
(circuits/); the phase-domain model (model/drumbeat_model.py) runs on the blocks as measured at
each corner. The logic and the drawn ring are not built yet; see signoff/pending.

## Block diagram

```
 ref 50M ──►┌─────┐ up/dn ┌──────────┐ vctrl ┌────────┐ vbp,vbn ┌──────────────────┐
            │ pfd ├──────►│ cp (DAC) ├───┬──►│replica ├────────►│ ring: 4 diff     │
 fdiv ─────►│     │       └──────────┘   │   └────────┘         │ stages + 5-bit   │
            └──┬──┘          i[3:0]     lpf  (R+C1 ∥ C2)        │ band bank b[4:0] │
               │ up,dn                  preset ◄─ preset_en      └──┬───────────────┘
           ┌───▼────┐ inlock                                        │ 4 diff pairs
           │lockdet ├──────► logic                           4× ┌───▼─────┐ ph0..ph7 (CMOS)
           └────────┘                                            │phasebuf ├──┬──────► outbuf ─► clk_out
                                                                 └─────────┘  │
 logic (SV, clocked by ref): regs ratio, band, icp · start-up   ┌────────────▼──────────┐
 sequencer · band search · lock / loss of lock · relock          │ selector: MUX0, look- │
      │ n[4:0] k[2:0] b[4:0] i[3:0] cp_en preset_en rstb         │ ahead MUX1, own       │
      ▼                                                          │ registers, k-sequencer│
 bias (constant-gm, start-up) ─► ib_cp, ib_rep                   └──────────┬────────────┘
                                                  fdiv ◄── counter (TSPC, ÷N) ◄── clk_sw
```

Loop sign: ref leading makes `up`; `up` sources current into vctrl; a higher vctrl makes the
ring faster. `circuits/pll_core.spice` wires the twelve leaf blocks with the ports
`pll_core vdd vss ref rstb en n0..n4 k0..k2 b0..b4 i0..i3 cp_en preset_en clk_out fdiv inlock vctrl`.

## Results

Every figure below comes from runs on the circuits of this commit (junction areas and wire
loads on every device, the mended preset, selector, lock detector and phase buffers),
2026-12-22 and 23: runs by hand of each bench at each corner with the command of its row in
"Commands", or CI's run CI-11 where a row says so (docs/cost.md) (ngspice 45, one thread a run;
run folders under build/, not committed), as named in the last column. Figures come from the schematics (transistors; no
layout yet), except where a row says that a bench model stands in, and the rows marked
**model**: the phase-domain model on a plant that the model bench measured at that corner on
transistors (model/README.md). "Limit" is the specification's, or the project's own row where
marked (own). Rows with 30 samples run at tt only, seeds 1..30 of the kit's mismatch model;
the others at tt, ss and ff without mismatch (tt 1.80 V 27 °C, ss 1.71 V 125 °C, ff 1.89 V
-40 °C); "cold" is ss transistors at 1.71 V, -40 °C and "hot" ff transistors at 1.89 V, 125 °C.

| figure | limit | tt | ss | ff | bench (how) |
|---|---|---|---|---|---|
| lowest frequency, slowest band (MHz) | ≤ 400 | 287.5 | 211.9 | 380.6 | ring (transistors) |
| highest frequency, fastest band (MHz) | ≥ 800 | 1255.6 | 920.5 | 1643.0 | ring |
| least overlap of adjacent bands (%) | ≥ 5 | 12.60 | 6.73 | 18.33 | ring |
| frequency from two starts, worst difference (%) | ≤ 0.2 (own) | 0.032 | not read | 0.004 | ring (R1) |
| ring + replica power at 800 MHz (mW) | none | 3.76 | 3.77 | 3.83 | ring |
| phase spacing at the selector's inputs, 800 / 400 MHz, under mismatch (ps) | ≤ 10 | **11.11** / **13.99** (not met after three attempts; means 5.74 / 7.72) | | | phases (transistors; CI-11) |
| the same without mismatch, 800 / 400 MHz (ps) | ≤ 10 (own) | 4.44 / 0.57 | 3.68 / 0.13 | 0.23 / 0.10 | phases (ss and ff: CI-11) |
| divided periods off (N + k/8), k = 0..7 near 400 and 800 MHz | 0 | 0 | 0 | 0 | divider (transistors) |
| narrowest clk_sw pulse while the selector advances (ps) | ≥ 250 | 551.0 | 525.3 | 576.3 | divider |
| runs from the selector's dead pairs not dividing right in the third period | 0 (own) | 0 | 0 | 0 | divider (R3) |
| cold: periods off / dead-pair runs / narrowest pulse (ps), 15 + 7/8 | 0 / 0 / ≥ 250 (own) | | 0 / 0 / 446.0 | | divider, case cold at ss |
| reference spur at lock (dBc) | ≤ -35 | -68.2 | -69.6 | -65.4 | pump (transistors) |
| static phase error of PFD and pump, without mismatch (ps) | ±150 (own) | -1.51 | -0.49 | -4.69 | pump |
| hot, vctrl 0.66 V: worst of nominal and 30 samples (ps) | ≤ 150 (own) | | | 47.8 (nominal -21.6) | pump, hot case at ff |
| lock from preset codes, 1 ns of phase error, to 50 ps (µs) | ≤ 3 | 0.754 | 0.774 | 1.114 | loop, run settle (ring and dividers as one fitted bench model, every other block transistors; CI-11) |
| static phase error in the closed loop (ps) | ±150 | -1.5 | +8.0 | -14.5 | loop, run settle (CI-11) |
| power at 800 MHz (mW) | ≤ 14 at tt | 9.88 | (9.07) | (11.44) | loop, run ten (every block transistors; CI-11) |
| ten cycles at 16 + 0 and at 15 + 7/8: count errors / wrong-sign corrections | 0 / 0 (own) | 0 / 0, 0 / 0 | 0 / 0, 0 / 0 | 0 / 0, 0 / 0 | loop, runs ten and ten_frac (transistors, R2) |
| reference cycles with inlock low, from 32 after lock | 0 (own) | 0 | 0 | 0 | loop, run settle (R8) |
| ring deck against the ring in pll_core, same vctrl (%) | ≤ 0.2 (own) | 0.008 | 0.028 | 0.011 | loop (R1; CI-11) |
| lock detector: wrong reads at 0, ±60 ps, ±2 ns | 0 (own) | 0 | 0 | 0 | lockdet (transistors, F6) |
| lock window, fb leading / lagging (ps) | ≥ 250 (own) | 422 / 431 | 593 / 616 | 299 / 312 | lockdet |
| divider, ideal phases: count errors / narrowest pulse (ps) | 0 / ≥ 250 (own) | 0 / 550 | 0 / 499 | 0 / 603 | f1 (transistors, F1) |
| counter: count errors / tc width errors | 0 / 0 (own) | 0 / 0 | 0 / 0 | 0 / 0 | counter (transistors, F5) |
| phase margin, least over the 65 ratios (deg) | ≥ 55 | 61.47 | 64.27 | 57.40 | **model** (bench model) |
| unity-gain bandwidth over the 65 ratios (MHz) | 1 .. 4 | 1.791 .. 2.148 | 1.710 .. 1.996 | 1.860 .. 2.238 | **model** |
| lock from preset codes, worst ratio and start (µs) | ≤ 3 | 0.92 | 1.30 | 0.68 | **model** (R9's starts) |
| relock after a kept 1/8 step, worst (µs) | ≤ 1 | 0.81 | **1.09** (not met) | 0.59 | **model** (R6, R23) |
| integrated jitter 10 kHz - 25 MHz, integer mode, worst N (ps rms) | ≤ 12 | **95.64** | **80.39** | **96.37** (not met) | **model** (the ring's bias lines nearly all of it) |
| fractional spur at k = 1, worst N and mismatch sample (dBc) | ≤ -40 (stretch) | -43.79 | -42.94 | -43.05 | **model** (5 samples of per-phase delays) |
| the model against the transistors, phase step: greatest difference (% of the first error) | ≤ 20 | 11.29 | 5.78 | 10.54 | loop (runs settle and ten against the model; CI-11) |

Power is the specification's at tt only; ss and ff are shown in brackets for the record. The
whole closed loop on transistors (`make loop-full`, about 70 minutes at tt) was last run on the
first-cut loop (docs/cost.md), not on this one. The fault cp_nmos_reference_fingers (the pump's
NMOS reference drawn with half its fingers, tests/faults/) is caught by the pump's row without
mismatch (+454 ps at ff in a run by hand of 2026-12-23), and lpf_r_drawn_in_xhigh_poly (the
filter's R drawn in the extra-high poly, six times too large) by the model's bandwidth row (in
CI-6; not run again since). Each bench's time per corner is in docs/cost.md. The pump's
30-sample row (static error under mismatch) was not run by hand on these circuits.

Tight points, met: the ring's lowest frequency at ff is 4.8% under 400 MHz; the band overlap at
ss is 6.73% against 5; at ss, 1.71 V, -40 °C the selector's advance path ends 23.8 ps before
ph(p) falls (docs/failures.md). `make divider-crossings` (tt, ss and ff transistors at 1.71
and 1.89 V, -40 and 125 °C, 15 + 7/8 near 800 MHz and 8 + 7/8 near 400 MHz, from dead pairs; a
run by hand of 2026-12-23 on the mended selector, 2,530 CPU-s) divides right in all 24 cases,
narrowest clk_sw pulse 446.0 ps, advance margin 23.8 ps at ss, 1.71 V, -40 °C and at least
59.0 ps elsewhere. The kit's mismatch sample 3 at ss, which stopped the divider before the
selector's last mend, divides right (benches/phase_delays.py at ss, 2026-12-23).

The rows marked CI-11 come from CI's run on the commit before this one's documents
(docs/cost.md), after the selector's last mend; the ring bench's rows came out there as
above.

Not met (signoff/pending, with the reasons): the relock at ss (the filter's zero moving with
R C1, design review R11); the jitter at every corner: the ring's bias lines vbp and vbn (the
replica's swing reference and its vbn diode, small devices whose flicker the ring turns into
frequency at 1.6-2.7 GHz/V) give L(1 MHz) near -68 dBc/Hz, where the ring's own devices give
-95.6 dBc/Hz and 4 ps; a circuit fix in the replica is needed; and the phase spacing at 400 MHz
under mismatch, after three recorded attempts (the ring's input pair's offset and the phase
buffers' own spread; the larger pair needs buffers whose delay the selector's cold timing can
take). The model's assumptions are in model/README.md; since the pump's charge share with
vctrl free is in it, the pump table is code 9 (model/README.md).

Not built yet, and so not measured: the logic and its flow, the drawn ring. signoff/pending
lists each, with its reason.

![lock transient](docs/lock_transient.png)
![tuning curves](docs/tuning_curves.png)
![phase noise by source](docs/phase_noise.png)
![the model against the transistors](docs/model_vs_transistors.png)

The lock transient is the loop bench's run settle at tt in CI-3 (phase error per reference
cycle and vctrl; ring and dividers as the fitted bench model, every other block transistors);
the tuning curves are the ring bench's table at tt in CI-3. The phase noise by source is the
model bench's at tt in CI-6 (N = 16, the worst; its phase_noise.csv); the model against the
transistors is the loop bench's run settle at tt in CI-6 against the model from the same start
(its settle_model_trace.csv). All are drawn by docs/plots.py (`--loop` the run's
settle_phase_error.csv, `--ring` its ring.log, `--noise`, `--agreement`).

## Commands

- Test (what CI runs after installing): `make build test`. `make build` elaborates pll_core
  with every leaf block on the kit's models; `make test` runs `signoff run` whole on each
  configuration in signoff/. `.ci/run` installs what the project uses, runs both and prints
  signoff/pending.
- Run: `make run CORNER=tt` runs the loop bench at one corner and prints its figures (band
  search on the ring deck, then side by side the settling run and the ten-cycle runs at
  16 + 0 and 15 + 7/8 on transistors; 10 to 20 minutes, depending on the corner and the
  machine's load).
- The model: `make model CORNER=tt` runs the model bench at one corner (the plant measured on
  transistors, then the model's figures and each ratio's band, code, fc and margin; 4-7
  minutes); `python3 model/drumbeat_model.py PLANT.json` runs the model alone on a plant, such
  as tests/cases/plant_tt.json. `make plant-cases` writes the logic bench's plant cases
  (tests/cases/, from the model bench at tt, ss and ff; `FROM=DIR` takes earlier runs' plants).
- The whole closed loop with every block as transistors: `make loop-full CORNER=tt` (about 75
  minutes; docs/cost.md).
- One bench at one corner: `make f2f3` (ring), `make divider`, `make phases`, `make pump`
  (`SEED=N` for one mismatch sample of the last two), `make f1`, `make f6` (lock detector),
  `make counter`, `make cp-match`, each with `CORNER=tt|ss|ff`; `make divider-crossings` (the
  divider at the crossings of supply and temperature, about 40 CPU-minutes); or `signoff sim
  signoff/drumbeat.toml BENCH --corner C`.

## Tools it needs

- **signoff**, the project's sign-off command (`signoff help`), on PATH. Only a run whose last
  line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failure stands in
  signoff/pending, and that is not a sign-off.
- ngspice 45 (one thread a run), the SKY130 kit under `PDK_ROOT` (sky130A), python3 with numpy,
  GNU make. matplotlib only for `make plots`.

## Layout of the project

`circuits/` leaf blocks and pll_core · `benches/` decks, the loop and model bench script
(`drumbeat.py`), the model bench's measurements (`loop_parts.py`, `ring_noise.py`,
`phase_delays.py`, through `corner.py`), the plant cases' generator (`plant_cases.py`), the deck
runner (`run_deck.py`) and the loop's bench models (`behav/`) · `model/` the phase-domain model
· `signoff/` the configuration, the locked limits copy and `pending` · `docs/` review table,
design failures, cost of the benches, plots · `rtl/` the logic's description (not built yet) ·
`tests/` faults (deliberate-bug patches) and cases (the plants) · `Makefile` · `.ci/run`.
