# The ring's floating bank plates (open; signoff/pending: ring-bank-floating-plates)

## What was seen

At the same vctrl and band, the ring ran 0.3% (tt) to 1.2% (ss) faster inside pll_core than in
the loop bench's ring deck (bias, replica, ring, four phase buffers). The loop bench now measures
this each run (`ring_core_offset_pct`) and scales its table, but the cause is in the ring.

## Cause

Each bank bit is a MiM capacitor from the ring node to a bottom plate m that an nfet switches to
ground (circuits/ring.spice, `ring_bank`). With the bit off, m has no DC path. Its parasitics
(the switch's drain junction and overlap) reach the ring node almost one to one through the large
MiM capacitor, and the junction shrinks as m rises, so the ring's frequency follows m's DC level.
That level is set by history: how the ring started, and a ratchet: whenever m swings below
ground the off switch conducts a little and pumps it up, for microseconds.

- The ring deck starts from the balanced point with a 100 ps current kick: every off plate starts
  near 0 V (the most loaded state, as just after a bit opens) and ratchets up.
- pll_core's decks start from an .ic kick (every stage fully switched): the n-side plates settle
  at +0.37 to +0.48 V and never dip below ground: half the bank is unloaded.

## Runs

Diagnosis of 2026-12-20: scratch decks (not committed) run by
`python3 benches/run_deck.py DECK --corner ss`, one thread, trap, 25 ps max step; ss, band 1,
N = 16, k = 0, vctrl = 0.80 V, frequency from ph0 over 60-120 ns unless stated.

| run | deck | f (MHz) |
|---|---|---|
| r0 | the ring deck (current kick) | 795.73 |
| c0 | pll_core open loop, as the loop bench's in-core run (.ic kick) | 804.96 |
| r2 | r0 with pll_core's .ic kick instead of the current kick | 804.92 |
| c1 | c0 with the current kick instead of the .ic kick | 795.78 |
| r7 | r0 run to 3 µs, 250 ns windows | 796.3 rising to 802.5, still rising |
| r13, r9, r11, r14, r15 | r0 with every off plate started at 0.2, 0.35, 0.7, 1.0, 1.69 V | 809.4, 816.9, 829.0, 836.3, 847.8 |
| r9 over 100-500 ns | plates at 0.35 V: they no longer dip below ground | flat, 816.84-816.88 |
| t0, t1 (tt, band 5, 0.9428 V) | ring deck with the current kick / with the .ic kick | 800.17 / 802.45 (pll_core: 802.46) |

Everything else that differs between the two decks (the pump on ib_cp, vctrl on the filter, the
selector and counter on the phases, outbuf, pfd, lockdet, preset) moves the frequency by under
0.01% together (r2 against c0, c1 against r0); it was not bisected one item at a time.

## Consequences

- The ring bench's rows (range_low, range_high, band_overlap) read the ring from one start, in a
  transient state.
- In silicon a band search reads each band just after its bits switch (plates near 0 V); the
  ring then drifts up, about 2.5% at ss and 1.3% at tt by the estimate of r9 and the tt runs,
  which the loop takes up with about +0.12 V of vctrl at ss.

## Planned fix (not done)

Give every off plate a DC level: a weak pull-up gated by its bit. Scratch trials at ss, band 1,
0.80 V (same day, same decks) gave the same frequency from both starts within 0.005% and no drift,
but the level of the frequency depends strongly on the pull-up, whose capacitance and resistance
reach the ring node:

| pull-up on each off plate | f (MHz), current kick / .ic kick |
|---|---|
| pfet w = 0.42 l = 4, gate = bit | 758.44 / 758.51 |
| pfet w = 0.42 l = 2, gate = bit | 814.48 / 814.44 |
| pfet w = 0.42 l = 1, gate = bit | 866.90 / 866.93 |
| res_high_po w = 0.35 l = 100 µm | 823.83 / 823.84 |

So the bank must be re-tuned with it, and the overlap at ss (5.64% against at least 5%) checked
again at every corner; ff, other bands and mismatch were not run.
