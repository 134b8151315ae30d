# The ring's floating bank plates (design review R1: fixed in circuits/ring.spice)

## What was seen

At the same vctrl and band, the ring ran 0.3% (tt) to 1.2% (ss) faster inside pll_core than in
the loop bench's ring deck (bias, replica, ring, four phase buffers). The loop bench then
measured this each run (`ring_core_offset_pct`) and scaled its table, but the cause is in the ring.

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

## Runs (diagnosis)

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

## Consequences (before the fix)

- The ring bench's rows (range_low, range_high, band_overlap) read the ring from one start, in a
  transient state.
- In silicon a band search reads each band just after its bits switch (plates near 0 V); the
  ring then drifts up, about 2.5% at ss and 1.3% at tt by the estimate of r9 and the tt runs,
  which the loop takes up with about +0.12 V of vctrl at ss.

## The fix: a holder on every off plate

### Why not a pull-up

The plan was a weak pull-up gated by each bit. Scratch trials at ss, band 1, 0.80 V (2026-12-20,
the diagnosis decks) gave the same frequency from both starts within 0.005% and no drift, but the
frequency then depended strongly on the pull-up, whose capacitance and resistance reach the ring
node through the large MiM capacitor:

| pull-up on each off plate | f (MHz), current kick / .ic kick |
|---|---|
| pfet w = 0.42 l = 4, gate = bit | 758.44 / 758.51 |
| pfet w = 0.42 l = 2, gate = bit | 814.48 / 814.44 |
| pfet w = 0.42 l = 1, gate = bit | 866.90 / 866.93 |
| res_high_po w = 0.35 l = 100 µm | 823.83 / 823.84 |

A pull-up to a rail fixes the plate's DC level but leaves the plate swinging against a device
to ground or vdd: the device's channel and resistance carry the node's current through the MiM.

### The holder

Each bit now has a minimum pfet_01v8 (w = 0.42 µm, l = 0.15 µm) from its output node to its
bottom plate, gate = the bit (circuits/ring.spice, `ring_bank`). With the bit at 0 it is on
(|Vgs| is the node's level, 1.0 to 1.9 V) and ties the plate to the node: the plate sits at the
node's DC level and swings with it, so the MiM carries no signal, the off switch's drain stays
reverse biased by more than a volt and never conducts, and what reaches the node is only the
holder's and the switch's junctions (about 1-2 fF a bit). With the bit at 1 its gate is at vdd
and both its ends at or below vdd: off. In trial t1 (the holders on the first bank) at ss,
band 1, 0.80 V, every off plate swung between 1.09 and 1.64 V, the nodes' own levels; no plate
came near ground.

### Runs of the fix

Scratch decks (not committed; build/run/ring/dev), the ring bench's circuit: bias, replica, the
ring and its four phase buffers (15 fF on each phase), codes through sky130_fd_sc_hd__buf_2 and a
100 Ω, 5 fF wire; one thread, trap, KLU; ss, band 1, vctrl 0.80 V (the diagnosis's case), the
ring as committed, the phase buffer of 20:40. Schematic (transistors).

| run | start | f (MHz) |
|---|---|---|
| 300 ns, 50 ns windows from 50 ns, step 24.5 ps | .ic kick (every stage switched) | 800.937-800.941 |
| the same | current kick (50 µA, 100 ps) | 800.937-800.941 |
| 1 µs, 100 ns windows from 100 ns | current kick | 800.9386-800.9396: no creep |

Before the fix this case read 795.7 MHz from the current kick and 804.9 MHz from the .ic kick,
and the current-kick start crept by +0.8% over 3 µs. (With the holders on the first bank,
trial t1, this case read 815.46 MHz from both starts; 801 MHz now because the bank was re-tuned
and the phase buffers changed, below.)

After a bit switches, the plate moves to its new level through the holder (bit opening,
R_on · C_mim, about 4 ns for bit 4 at ss) or the switch (bit closing, about 15 ps), and the
replica's vbp takes the charge kick with its own time constant (about 5 ns at ss, 2-3 ns at tt
and ff). The ring bench measures it (run 3, vdd/2, band 15 -> 16 -> 15, the codes through the
kit buffers with 300 ps edges; the time until every ring period is within 0.05% of the new
band's settled period):

| corner | 15 -> 16 (bits 0-3 open, bit 4 closes) | 16 -> 15 (bit 4 opens, bits 0-3 close) |
|---|---|---|
| tt | 13.1 ns | 6.8 ns |
| ss | 6.7 ns | 9.0 ns |
| ff | 13.2 ns | 11.1 ns |

The plate itself, ss, band 16 -> 15 at vdd/2 (scratch deck as above): bit 4's MiM held 1.31 V
before the bit opened; its mean voltage then halved every 2.7 ns (a time constant of about 4 ns,
R_on of the holder about 17 kΩ against 220 fF at ss) and was under 10 mV 22 ns after the switch.
The frequency settles sooner because it sees the plate's level only through junctions.

So the band search can read a band one reference cycle (20 ns) after it changes the bits. It
must not count from the switch itself: in the first 5 ns the ring runs up to 28% fast (15 -> 16)
or 9% off (16 -> 15) while the plates move. (The floating bank drifted for microseconds.)

### Re-tuning the bank

Holding the plates took capacitance off the nodes (the off switches' junctions are now reverse
biased by over a volt, and no plate pumps through its switch): in trial t1 (holders on the
first bank) the fastest band's top at ss rose from 904 to 972 MHz and the first bank step grew
against the node, so bands 0 and 1 overlapped only 5.42% at ss (design target 6%). Two changes:

- The bank was sub-binary: the kit's MiM is 2 fF/µm² on (w + 0.15 µm)(l + 0.15 µm), so sides in
  ratio √2 made bits of 1, 1.93, 3.78, 7.42, 14.7 times bit 0, and bit 0 the largest step
  against the node. The drawn sides now carry the edge term: bits 1-4 are 2^i × 12.2 fF at tt.
- Bit 0 is 11.8 fF, 3% under the unit, which evens the two largest steps (bands 0/1 and 1/2).

Unit 12.2 fF instead of 14.0 fF (the old 2.5 µm square), the fixed 27 fF kept, switches kept.
Ring and replica power is unchanged (3.77 mW at tt, band_800's centre).

During this work circuits/phasebuf.spice changed under the phases bench (its input pair went
from 2 × 0.15 µm to 4 × 0.3 µm, about 10 fF on each ring output, at 20:40; its mirrors and
output stages at 21:18 and 21:30, which move the ring by under 0.1%): the ring's top at ss fell
from 973 to 940 MHz and the overlap at ss rose from 6.51% to 6.71%. The figures below are with
the phase buffer of 21:30.

### The ring bench (benches/ring.py and its deck template benches/ring.sp)

The ring deck now loads the ring with the four phase buffers as pll_core does (the old 10 fF
stand-ins read the first-cut phase buffers' ring 6% slow: 791.0 against 837.9 MHz at ss, band 0,
0.45 V, trial t1), and feeds the band code through kit buffers and a wire (R5). Each reading is
one transient from an operating point, read after the start has settled: run 0 measures at the
corner how long start B (the .ic kick, every stage fully switched) takes to come within 0.05% at
band 0, 0.45 V, and every start-B reading skips that plus 3 ns (skip_ns: 6.9 ns tt, 13.9 ns ss,
8.9 ns ff); start A (the balanced point and a small current kick) skips 8 ns more. Then four
ring periods at a time step of T/40 (trap; this reads about 0.25% low, the same at a point for
both starts). Run 1: every band at both ends of the window, and bands 0 and 31 also at vdd/2 and
vdd/2 ± dv; run 2: the centres and ± dv of the bands nearest 800 and 400 MHz; run 3: the bit
switching above; run 4: start A at bands 0 and 31 (both ends), band_800 and band_400 (centres),
against start B: start_difference_pct (row ring_start_agreement, at most 0.2%).

Figures of the final bench (schematic, transistors: bias, replica, ring, four phase buffers),
2026-12-20, `python3 benches/ring.py --corner C`. Under signoff (`signoff sim` on a copy of
signoff/drumbeat.toml whose bench ring reads `cell = ["bias", "replica", "ring", "phasebuf"]`
and `command = "python3 benches/ring.py"`) the ss run printed the same figures, to the last
digit, as the run by hand with the same phase buffer (that of 21:18), and met its four rows.

| figure | limit / target | tt | ss | ff |
|---|---|---|---|---|
| f_min_mhz (slowest band's bottom) | ≤ 400 | 267.1 | 203.1 | 345.8 |
| f_max_mhz (fastest band's top) | ≥ 800 | 1235.9 | 940.2 | 1582.7 |
| overlap_min_pct | ≥ 5 (target 6 at ss/ff, 8 at tt) | 13.51 | 6.71 | 20.03 |
| start_difference_pct | ≤ 0.2 (own) | 0.040 | 0.046 | 0.007 |
| settle_drift_pct (halves of a reading) | none | 0.045 | 0.045 | 0.016 |
| monotonic_errors | 0 | 0 | 0 | 0 |
| kvco_min / max (MHz/V) | > 0 | 71 / 294 | 42 / 172 | 110 / 442 |
| bank_span | ≥ 4.29 (F3: 2 × 1.86 × 1.15) | 4.63 | 4.63 | 4.58 |
| band_800 / kvco_800 (MHz/V) | | 5 / 213 | 1 / 159 | 10 / 258 |
| band_400 / kvco_400 (MHz/V) | | 21 / 112 | 13 / 84 | 31 / 138 |
| ring_power_mw (ring + replica, band_800 centre) | | 3.77 | 3.78 | 3.83 |
| plate_settle_ns | | 13.1 | 9.0 | 13.2 |
| skip_ns | | 6.9 | 13.9 | 8.9 |
| bench time (s) | ≤ 600 (a third of 30 min), aim 480 | 392 | 395 | 511 |

Times: tt and ss ran together, ff mostly alone of mine, all beside the other helpers' runs
(machine load 5-7 on 8 cores). The same script on the same day took 405-468 s at tt, 395-554 s at ss and
476-511 s at ff with the load at 6-11; the ss run under signoff took 444 s.

Tuning of band_800 and band_400 (MHz at vctrl = 0.45, vdd/2 - dv, vdd/2, vdd/2 + dv, vdd - 0.45):

| corner | band | f (MHz) |
|---|---|---|
| tt | 5 | 701.0, 747.1, 796.8, 843.0, 882.4 |
| tt | 21 | 350.4, 374.4, 400.4, 424.8, 445.6 |
| ss | 1 | 746.1, 776.3, 809.2, 840.8, 869.0 |
| ss | 13 | 362.6, 378.5, 395.8, 412.5, 427.5 |
| ff | 10 | 669.6, 731.1, 797.2, 858.9, 910.2 |
| ff | 31 | 345.8, 378.5, 414.0, 447.0, 474.4 |

The least overlap is between bands 1 and 2 at every corner, bands 0 and 1 next (ss: 6.71% and
6.89%; tt 13.51% and 13.80%; ff 20.03% and 20.54%), and it rises towards the slow bands (13.4%
at ss between 30 and 31). Coverage margins: the slowest band's bottom at ff is 54 MHz (13.5%)
under 400 MHz; the fastest band's top at ss is 140 MHz (17.5%) over 800 MHz.

The old bench (benches/ring.sp of the first loop: 32 bands at five points and three bands at 13,
each after 3 periods, floating plates) took 376 s at tt, 364 s at ss and 382 s at ff with the
machine at a load of 5-6. The first version of the new bench took 635 s at ss; KLU, runs sized to
their estimates, four periods, the measured skip and T/40 brought it to the times above.

### With the phase buffer of attempt 2 (2026-12-21)

circuits/phasebuf.spice changed again (each ring output AC-coupled through a MiM capacitor into
self-biased inverters, for the phase spacing under mismatch; /work/notes/spacing-failures.md).
The ring is unchanged; its tuning moves with the buffer's input load, which now depends on
frequency and corner (the self-bias feedback), so the bank's span shrank a little. The ring
bench's start A now skips 16 ns more than start B (was 8): from the balanced point the
oscillation grows first and then the buffers' AC-coupled inputs settle (with 8 ns,
start_difference_pct read 0.202% at ff, band 31, 1.44 V).

Figures, `python3 benches/ring.py --corner C` (schematic, transistors: bias, replica, ring, four
phase buffers), 02:08-02:17 UTC, the three corners together, machine load 2-4 on 8 cores:

| figure | limit / target | tt | ss | ff |
|---|---|---|---|---|
| f_min_mhz (slowest band's bottom) | ≤ 400 | 288.4 | 212.6 | 380.8 |
| f_max_mhz (fastest band's top) | ≥ 800 | 1264.5 | 925.7 | 1659.7 |
| overlap_min_pct | ≥ 5 (target 6 at ss/ff, 8 at tt) | 12.54 | 6.65 | 18.05 |
| start_difference_pct | ≤ 0.2 (own) | 0.048 | 0.036 | 0.005 |
| settle_drift_pct | none | 0.044 | 0.033 | 0.048 |
| monotonic_errors | 0 | 0 | 0 | 0 |
| kvco_min / max (MHz/V) | > 0 | 76 / 280 | 44 / 161 | 121 / 425 |
| bank_span | ≥ 4.29 (F3) | 4.38 | 4.35 | 4.36 |
| band_800 / kvco_800 (MHz/V) | | 6 / 199 | 1 / 150 | 12 / 239 |
| band_400 / kvco_400 (MHz/V) | | 23 / 108 | 14 / 80 | 31 / 147 |
| ring_power_mw (ring + replica, band_800 centre) | | 3.76 | 3.77 | 3.83 |
| plate_settle_ns | | 14.8 | 9.3 | 13.2 |
| skip_ns | | 6.9 | 15.4 | 8.6 |
| bench time (s) | ≤ 600, aim 480 | 413 | 487 | 514 |

Tuning of band_800 and band_400 (MHz at vctrl = 0.45, vdd/2 - dv, vdd/2, vdd/2 + dv, vdd - 0.45):

| corner | band | f (MHz) |
|---|---|---|
| tt | 6 | 701.9, 744.2, 790.1, 833.6, 871.2 |
| tt | 23 | 358.4, 381.4, 406.4, 430.2, 450.8 |
| ss | 1 | 744.9, 773.7, 804.5, 834.3, 861.4 |
| ss | 14 | 360.5, 375.6, 391.9, 407.8, 422.3 |
| ff | 12 | 679.1, 734.6, 795.6, 853.1, 901.6 |
| ff | 31 | 380.8, 415.5, 453.0, 488.5, 518.5 |

The least overlap is between bands 1 and 2 at every corner (ss 6.65%, tt 12.54%, ff 18.05%).
Coverage margins: the slowest band's bottom at ff is 19 MHz (4.8%) under 400 MHz (was 13.5%);
the fastest band's top at ss is 126 MHz (15.7%) over 800 MHz (was 17.5%). The drawn ring's
wiring will slow every band, which widens the ff margin and narrows the ss one. A first try
with 14.6 fF of MiM on each buffer input (sized so that the ring ran as with the old buffer at
tt, band 5, 0.93 V) gave 868 MHz at the ss top and a span of 4.16-4.21; the buffer now carries
6.1 fF.

### Not done

- The ring inside pll_core against this bench at the same vctrl: the loop bench's row
  ring_deck_agreement (its own ring deck; not run here).
- Mismatch: the bank's MiM and holders under the kit's mismatch (the bench takes --seed N; no
  sample was run).
- The drawn ring: extraction will add capacitance to every node, which slows the fastest band
  (drawn_f_max) and raises the overlap; the fixed 27 fF (xcpad) is the first knob to give back.
