# Cost of the benches (design review F8, R7)

Each bench's time per corner in the last CI run, **CI-4**: `.ci/run` on a clean clone of
commit 04f6b36 with an empty HOME, 2026-12-21, signoff's default cores on this machine (8
cores). Times are wall-clock seconds from signoff's start of a bench's run at that corner to
its last output (the run folder's command.log), with everything else of the sign-off running
beside it. "Third" is a third of the bench's `minutes` bound (signoff/drumbeat.toml): design
review R7 asks each bound to hold at least three times the bench's unloaded time. "Alone at
ff" is the bench run by hand at ff after CI-3 (on ffe690f; 04f6b36 changes only how two
benches check a deck's load) (`python3 benches/<bench>.py --corner ff`, or
benches/run_deck.py for the decks), with at most 8 ngspice processes on the machine's 8 cores
(about one process a core): ff is the slowest corner of most benches.

| bench | bound (min) | third (s) | tt (s) | ss (s) | ff (s) | 30 samples at tt (s each) | alone at ff (s) | within a third? |
|---|---|---|---|---|---|---|---|---|
| ring | 30 | 600 | 389 | 408 | 558 | | 560 | yes (alone: 93% of a third) |
| phases | 30 | 600 | 206 | 199 | 226 | 111-159 (mean 134) | 184 | yes |
| divider | 45 | 900 | 424 | 385 | 928 | | 497 | alone yes; in CI no at ff |
| pump | 30 | 600 | 226 | 206 | 265 | 39-82 (mean 56) | 171 | yes |
| loop | 60 | 1,200 | 1,285 | 1,344 | 1,487 | | 928, 796 | alone yes; in CI no |
| lockdet | 30 | 600 | 420 | 407 | 435 | | 97 | yes |
| f1 | 40 | 800 | 727 | 593 | 754 | | 266 | yes |
| counter | 30 | 600 | 558 | 543 | 437 | | 232 | yes |

The loop bench alone at ff: 928 s with the divider, ring, pump and phases benches beside it
(8 processes), and 796 s (13.3 minutes) with only the lockdet bench beside it for its first
97 s. Its runs in the 8-process run: search 70 s (9 runs), ring deck 184 s, run settle 547 s,
run ten 891 s and run ten_frac 923 s (these two from the bench's start: their decks load while
the search runs); in the 796 s run: 87, 117, 381, 791 and 784 s. Development runs at tt and ss (2026-12-21, load averages 2-12 from
other runs): loop 695-747 s at tt and 628 s at ss; divider 296-333 s at tt and 281 s at ss; f1 290 /
252 s, counter 278 / 262 s, lockdet 108 / 165 s at tt / ss (load 5-8).

CI-4 took 2,834 s in all (the sign-off and the fault's reruns of 179 s); CI-3, on ffe690f the
same day, took 3,486 s, CI-2 3,752 s. signoff starts runs in the order of the rows
(signoff/drumbeat.limits.toml first): the ring and the 30 phases samples first, then the
divider and pump benches and the pump's samples, the loop bench at 18.5 minutes together with
lockdet, f1 and counter (three ngspice processes each, as the loop), the phases bench without
mismatch last; the loop at ff ends the sign-off. The same code took longer in CI-3 (loop 1,740 /
1,793 / 1,942 s, f1 up to 994 s, counter up to 777 s, with a load average of 20-22 while the
loop ran): the times under CI's load move by a third from run to run on this machine.

**Not met (signoff/pending: ci-cost).** In CI-4 the loop bench at tt, ss and ff (1,285 / 1,344
/ 1,487 s against a third of 1,200) and the divider at ff (928 s against 900) take more than a
third of their bounds; in CI-3 f1 and the counter did too. Alone each bench is within a third,
the loop bench at ff in 796 s (R7's 15 minutes met alone). On a machine that runs ngspice half
as fast, the loop bench at ff under CI-3's load (about 3,900 s) would pass its 60-minute bound,
the failure of the review's case: lockdet, f1 and counter run three processes each beside it
(docs/failures.md). What would bring the load down, not done: fewer processes than cores while
the loop runs (a slot pool shared by the benches, signoff's `-j`, or one process for the decks
that now run in parts), and the phases samples' netlist expansion (about 35 CPU-s of each
sample's 140-155).

## What each bench runs (design review R7)

- **ring**: one ngspice session; every band's two window ends and five points on some
  bands, each reading skipped past the start's measured settling, KLU, T/40 steps; a set of
  points from the current-kick start for the two-start row.
- **loop**: band search on the search deck (10 ps steps at ff, 25 ps elsewhere) and the
  tuning table on the ring deck (one session each), then side by side run settle (ring and
  dividers as the fitted bench model vcodiv, 25 ps steps, ended at the first 0.1 µs check
  where lock and hold are shown, at most 2.74 µs) and runs ten at 16 + 0 and 15 + 7/8 (every
  block transistors, 0.214 µs each: the counter loads N = 8 in reset, so the first fdiv edge
  comes at about 11.5 ns and the loop closes at about 16.5 ns; 12.5 ps steps at ff, where
  25 ps costs two to three times the Newton iterations); no in-core run (R1 made the ring
  deck agree with pll_core). Each pll_core deck spends 80-150 s in ngspice's netlist
  expansion at ff (docs/failures.md).
- **divider**: band search on the ring deck (readings of 3 ns + 5.3 periods, the band
  bracketed in 3-4 readings), then three runs side by side of pll_core less cp, lpf, preset
  and lockdet (N = 8, each ended one ring period after its last fdiv edge; 12.5 ps steps at
  ff).
- **phases**: one ring-deck session for band and vctrl (the band bracketed in about three
  readings of 9 ns, then secant trims to 0.2%), then one run of pll_core less pfd, cp, lpf,
  preset and lockdet of about 30 ns at 10 ps steps (20 ps moved a spacing by up to 1.4 ps,
  with cubic interpolation too); 30 samples at tt.
- **pump**: two ngspice sessions (ring and pump side), both loads checked before any run;
  band search from band 6 at 800 MHz with a period model of the bank choosing the next code
  (1-4 runs a target, the band always from a measured pair), lock runs of 15 ns + 6 periods;
  three reference cycles a zero-charge search, four held cycles for the spur; a sample runs
  only the 800 MHz end's static error.
- **lockdet**, **f1**, **counter**: one deck each (benches/f6_lockdet.sp, f1_divider.sp,
  counter.sp), each run as three ngspice processes side by side by benches/run_deck.py (its
  parts: lockdet's fixed offsets and each threshold's bisection; f1's three runs; the
  counter's 1 GHz counts and power-up cases, 400 MHz counts, power and outbuf, recovery and
  the last power-up case), their figures joined by rule (sums of errors, the worst of
  extremes); KLU in f1 and counter; lockdet's offsets set by `alter` with no re-parse.

## The whole-transistor loop run (design review F8)

Measured first, at tt, before the loop bench took its form.

| run | what | simulated | wall time | result |
|---|---|---|---|---|
| speed probe, 2026-12-20 | the loop deck of `benches/drumbeat.py` (pll_core, every block as transistors), open loop, cut to 60 ns; SPARSE and KLU solvers side by side, with six other ngspice runs on the machine | 60 ns | 84 s (SPARSE), 76 s (KLU) of analysis, plus about 34 s of loading | about 75-85 minutes for the 3.5 µs that settling and its 0.5 µs hold need |
| `python3 benches/drumbeat.py loop --corner tt --full` (the script of the first commit; `make loop-full` now), 2026-12-20 | band search, open-loop pre-run, then the closed loop from preset codes and vctrl = vdd/2, ref leading by 0.95 ns at the first comparison | 3.66 µs | 4,211 s of main run (70 minutes), 76 minutes in all, one thread, with four to six other runs on the machine | locked on the first-cut loop: 0.635 µs, -9.5 ps of static error, 6.66 mW |

The whole-transistor run passes 30 minutes a corner (the pre-run of 230 ns alone took about
five minutes), so the loop bench in signoff makes the specification's two runs in its place
(`benches/drumbeat.py`, its docstring): the settling run with ring, phase buffers, selector and
counter as one bench model fitted to the corner's transistor ring (bias, replica, pfd, cp, lpf,
preset, lockdet and outbuf as transistors), and ten reference cycles with every block as transistors,
started in lock, which show the count, the correction's sign and the power at 800 MHz. The
whole-transistor closed loop stays a make target (`make loop-full CORNER=tt`), run by hand and
recorded here and in the README.

Where the time goes (the loop helper's swap runs, 2.2 µs each, one transistor block in an
otherwise behavioural loop, tt): selector 2,094 s, counter 1,039 s, pfd 355 s, cp 339 s,
ring + replica 316 s. The transistor selector (464 devices) and counter (228) dominate.

