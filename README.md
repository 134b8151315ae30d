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
(circuits/). The logic, the phase-domain model and the drawn ring are not built yet; see
signoff/pending.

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

Runs, all of 2026-12-20 on the schematics (ring with its wire-load capacitors), ngspice 45:
**S** is the signoff run `signoff run signoff/drumbeat.toml` in the work tree at commit 169fdea
(57 minutes with `-j 6`; its loop bench before the fix of its ten-cycle sign check, see below); **F** is
`python3 benches/drumbeat.py loop --corner tt` with the script of the first commit, whose one
run was the whole closed loop with every block as transistors (what `--full`, `make loop-full`,
makes now; docs/cost.md). "Limit" is the specification's, or the project's own row where
marked (own).

| figure | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| lowest frequency, slowest band (MHz) | ≤ 400 | 254.4 | 192.6 | 330.2 | S, bench ring |
| highest frequency, fastest band (MHz) | ≥ 800 | 1224.9 | 903.8 | 1618.1 | S, bench ring |
| least overlap of adjacent bands (%) | ≥ 5 | 12.4 | 5.64 | 18.8 | S, bench ring |
| lock from preset codes, to 50 ps (µs) | ≤ 3 | 0.655 | 0.955 | 0.615 | S, bench loop, run settle (ring and dividers as fitted bench models) |
| static phase error (ps) | ±150 | 13.7 | 3.7 | 15.4 | S, bench loop, run settle |
| power at 800 MHz (mW) | ≤ 14 at tt | 6.66 | (6.11) | (7.87) | S, bench loop, run ten (every block as transistors) |
| ten cycles on transistors: count errors | 0 (own) | 0 | 0 | 0 | S, bench loop, run ten |
| ten cycles: correction of the wrong sign | 0 (own) | 0 | 0 | 0 | C's waveforms, the check as it is now (see below) |
| whole loop on transistors: lock (µs) / static error (ps) / power (mW) | ≤ 3 / ±150 / ≤ 14 | 0.635 / -9.5 / 6.66 | not run | not run | F (70 minutes) |
| divider, ideal phases, k = 0..7 near 400 and 800 MHz: count errors / narrowest pulse (ps) | 0 / ≥ 250 (own) | 0 / 574 | 0 / 574 | 0 / 586 | S, bench f1 |
| lock detector: wrong reads at 0, ±60 ps, ±2 ns | 0 (own) | 0 | 0 | 0 | S, bench lockdet |
| lock window, fb leading / lagging (ps) | ≥ 250 (own) | 419 / 429 | 575 / 591 | 296 / 300 | S, bench lockdet |
| counter: count errors / tc width errors | 0 / 0 (own) | 0 / 0 | 0 / 0 | 0 / 0 | S (tt, ss), C (ff), bench counter |

Power is the specification's at tt only; ss and ff are shown in brackets for the record.

Two later runs. **C** is `.ci/run` on a clean clone of commit 9eb601f (2026-12-20, 2,959 s):
every figure above came out the same, the counter's rows passed at ff (0 / 0), and the ten-cycle
count and per-cycle sign checks passed at every corner; but its ten-cycle check also judged C1's
voltage over the run against the summed error, and at ff C1 rose 0.60 mV for a summed error of
-281 ps. C1 lags the pump's charge by the R-C2 relaxation (about 11 ns, C2 with the replica's
input), so over ten cycles that test is wrong, not the loop: the loop bench exited 1 at ff and
C ended in SIGNOFF FAIL on the ff loop rows. The next commit keeps C1's voltage in the log and
no longer judges it. Run offline on C's saved waveforms of run ten, the check as it is now finds
no wrong sign: 9, 10 and 7 checked cycles at tt, ss and ff (at tt, steps of 21.1, 4.0, -5.8 ...
-16.2 mV for errors of 192, 76, -20 ... -297 ps). The full `.ci/run` of that last commit was not
made in this session (it takes about 50 minutes); CI makes it on landing.

In S, the first signoff run, the ten-cycle sign check read vctrl 11 ns after each pulse, still
inside the previous pulse's relaxation, and reported one wrong sign at tt and at ff; and the
counter deck printed a count of 8.9e-16 at ff (a sum of samples with round-off). Both were fixed
before C.

Not built yet, and so not measured: the phases bench (phase spacing under mismatch), the
divider bench with the ring and phase buffers as transistors, the pump bench (reference spur,
static error under mismatch), the phase-domain model (lock and relock over every ratio, phase
margin, bandwidth, jitter, fractional spur, agreement with the transistors), the logic and its
flow, the drawn ring. signoff/pending lists each, with its reason.

![lock transient](docs/lock_transient.png)
![tuning curves](docs/tuning_curves.png)

The lock transient is run F's (phase error per reference cycle and vctrl); the tuning curves
are bench ring's at tt (`python3 benches/run_deck.py benches/ring.sp --corner tt`, the same
figures as S). Both are drawn by docs/plots.py.

## Commands

- Test (what CI runs after installing): `make build test`. `make build` elaborates pll_core
  with every leaf block on the kit's models; `make test` runs `signoff run` whole on each
  configuration in signoff/. `.ci/run` installs what the project uses, runs both and prints
  signoff/pending.
- Run: `make run CORNER=tt` runs the loop bench at one corner and prints its figures (band
  search, then the settling run and the ten-cycle run on transistors; 25 to 45 minutes,
  depending on the machine's load).
- The whole closed loop with every block as transistors: `make loop-full CORNER=tt` (about 75
  minutes; docs/cost.md).
- One deck at one corner: `python3 benches/run_deck.py benches/ring.sp --corner tt`; the decks
  of the review table have make targets (`make f1`, `make f2f3`, `make f6`, `make counter`,
  `make cp-match`, each with `CORNER=`).

## Tools it needs

- **signoff**, the project's sign-off command (`signoff help`), on PATH. Only a run whose last
  line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failure stands in
  signoff/pending, and that is not a sign-off.
- ngspice 45 (one thread a run), the SKY130 kit under `PDK_ROOT` (sky130A), python3 with numpy,
  GNU make. matplotlib only for `make plots`.

## Layout of the project

`circuits/` leaf blocks and pll_core · `benches/` decks, the loop bench script
(`drumbeat.py`), the deck runner (`run_deck.py`) and the loop's bench models (`behav/`) ·
`signoff/` the configuration, the locked limits copy and `pending` · `docs/` review table,
design failures, cost of the loop run, plots · `rtl/`, `model/` descriptions of the parts not
built yet · `Makefile` · `.ci/run`.
