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

RESULTS_TABLE

## Commands

- Test (what CI runs after installing): `make build test`. `make build` elaborates pll_core
  with every leaf block on the kit's models; `make test` runs `signoff run` whole on each
  configuration in signoff/. `.ci/run` installs what the project uses, runs both and prints
  signoff/pending.
- Run: `make run CORNER=tt` runs the loop bench at one corner and prints its figures (band
  search, then the settling run and the ten-cycle run on transistors; about 25 minutes).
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
