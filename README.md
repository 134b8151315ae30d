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

Runs, all of 2026-12-20 on the schematics (ring with its wire-load capacitors), ngspice 45, one
thread a run:
**S2** is the signoff run `signoff run signoff/drumbeat.toml` in the work tree after commit
8fbcd78, with the loop bench as it is now but for the static error's definition (37 minutes,
SIGNOFF OPEN: every failure is pending); **G2** is `python3 benches/drumbeat.py loop --corner C`
in that work tree with the definition as it is now (the settled error: the mean over the run's
last 0.25 µs, at least 0.25 µs after the lock instant; S2 printed the mean from the lock instant
on, -8.1, -17.2 and -17.4 ps); **F** is the same command
with the script of the first commit, whose one run was the whole closed loop with every block as
transistors (what `make loop-full` makes now; docs/cost.md). "Limit" is the specification's, or
the project's own row where marked (own).

| figure | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| lowest frequency, slowest band (MHz) | ≤ 400 | 254.4 | 192.6 | 330.2 | S2, bench ring |
| highest frequency, fastest band (MHz) | ≥ 800 | 1224.9 | 903.8 | 1618.1 | S2, bench ring |
| least overlap of adjacent bands (%) | ≥ 5 | 12.4 | 5.64 | 18.8 | S2, bench ring |
| lock from preset codes, to 50 ps (µs) | ≤ 3 | 0.575 | 1.155 | 0.675 | G2, bench loop, run settle (ring and dividers as one fitted bench model) |
| static phase error (ps) | ±150 | -9.8 | -11.5 | -16.1 | G2, bench loop, run settle |
| power at 800 MHz (mW) | ≤ 14 at tt | 6.66 | (6.12) | (7.86) | G2, bench loop, run ten (every block as transistors) |
| ten cycles on transistors: count errors / correction of the wrong sign | 0 / 0 (own) | 0 / 0 | 0 / 0 | 0 / 0 | G2, bench loop, run ten |
| ring in pll_core against the ring deck, same vctrl (%) | none | +0.31 | +1.22 | +0.11 | G2, bench loop (see below) |
| whole loop on transistors: lock (µs) / static error (ps) / power (mW) | ≤ 3 / ±150 / ≤ 14 | 0.635 / -9.5 / 6.66 | not run | not run | F (70 minutes) |
| divider, ideal phases, k = 0..7 near 400 and 800 MHz: count errors / narrowest pulse (ps) | 0 / ≥ 250 (own) | 0 / 574 | 0 / 574 | 0 / 586 | S2, bench f1 |
| lock detector: wrong reads at 0, ±60 ps, ±2 ns | 0 (own) | 0 | 0 | 0 | S2, bench lockdet |
| lock window, fb leading / lagging (ps) | ≥ 250 (own) | 419 / 429 | 575 / 591 | 296 / 300 | S2, bench lockdet |
| counter: count errors / tc width errors | 0 / 0 (own) | 0 / 0 | 0 / 0 | 0 / 0 | S2, bench counter |

Power is the specification's at tt only; ss and ff are shown in brackets for the record.
**D** and **E**, `.ci/run` on clean clones of commits f1b4c14 (2,245 s) and 44cd9aa (2,491 s),
both SIGNOFF OPEN (every failure is pending), printed the same figures as S2 and G2 in every row
above but F's.

The loop bench's settling run puts one bench model in place of ring, phase buffers, selector and
counter: a phase integrator of the ring's tuning table, measured on the transistor ring at that
corner and scaled to the ring as it runs inside pll_core (benches/behav/vcodiv.spice; design
review F8, docs/cost.md). It takes 6 to 9 minutes a corner, where the earlier ring-rate bench
model took about 30 and timed the loop bench out in CI (docs/failures.md). The ring in pll_core
runs faster than in the ring deck because the bottom plates of the ring's switched-off bank
capacitors float and keep the charge of how the ring started (docs/ring_bank.md): a defect of
the ring, open in signoff/pending with its planned fix.

Not built yet, and so not measured: the phases bench (phase spacing under mismatch), the
divider bench with the ring and phase buffers as transistors, the pump bench (reference spur,
static error under mismatch), the phase-domain model (lock and relock over every ratio, phase
margin, bandwidth, jitter, fractional spur, agreement with the transistors), the logic and its
flow, the drawn ring. signoff/pending lists each, with its reason.

![lock transient](docs/lock_transient.png)
![tuning curves](docs/tuning_curves.png)

The lock transient is run F's (phase error per reference cycle and vctrl); the tuning curves
are bench ring's at tt (`python3 benches/run_deck.py benches/ring.sp --corner tt`, the same
figures as S2). Both are drawn by docs/plots.py.

## Commands

- Test (what CI runs after installing): `make build test`. `make build` elaborates pll_core
  with every leaf block on the kit's models; `make test` runs `signoff run` whole on each
  configuration in signoff/. `.ci/run` installs what the project uses, runs both and prints
  signoff/pending.
- Run: `make run CORNER=tt` runs the loop bench at one corner and prints its figures (band
  search on the ring deck, then side by side the settling run and the ten-cycle runs at
  16 + 0 and 15 + 7/8 on transistors; 10 to 20 minutes, depending on the corner and the
  machine's load).
- The whole closed loop with every block as transistors: `make loop-full CORNER=tt` (about 75
  minutes; docs/cost.md).
- One bench at one corner: `make f2f3` (ring), `make divider`, `make phases`, `make pump`
  (`SEED=N` for one mismatch sample of the last two), `make f1`, `make f6` (lock detector),
  `make counter`, `make cp-match`, each with `CORNER=tt|ss|ff`; or `signoff sim
  signoff/drumbeat.toml BENCH --corner C`.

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
