# Cost of the benches (design review F8, R7)

Each bench's time per corner in the last CI run, **CI-2**: `.ci/run` on a clean clone of
commit 9b4de39 with an empty HOME, 2026-12-21, signoff's default cores on this machine (8
cores). Times are wall-clock seconds from signoff's start of a bench's run at that corner to
its last output, with everything else of the sign-off running beside it: signoff keeps 8 runs
going, and the loop and divider benches run three ngspice processes in one of them, so the
machine carried about 14 processes on 8 cores for most of the run. "Third" is a third of the
bench's `minutes` bound (signoff/drumbeat.toml), the bound that design review R7 asks each
bench to stay within.

| bench | bound (min) | third (s) | tt (s) | ss (s) | ff (s) | 30 samples at tt (s each) | within a third? |
|---|---|---|---|---|---|---|---|
| ring | 30 | 600 | 407 | 438 | 491 | | yes |
| phases | 30 | 600 | 200 | 188 | 218 | 133-205 (mean 161; 80 CPU-minutes) | yes |
| divider | 45 | 900 | 675 | 623 | 1,304 | | no at ff |
| pump | 30 | 600 | 322 | 331 | 430 | 57-137 (mean 97) | yes |
| loop | 60 | 1,200 | 1,270 | 1,346 | 1,649 | | no |
| lockdet | 30 | 600 | 644 | 645 | 714 | | no |
| f1 | 40 | 800 | 1,191 | 918 | 1,125 | | no |
| counter | 30 | 600 | 884 | 837 | 725 | | no |

The loop bench's runs at ff in CI-2: run settle 904 s, run ten 1,639 s and run ten_frac
1,638 s side by side (tt 917 / 1,111 / 1,136 s, ss 1,025 / 976 / 963 s).

CI-2 took 3,752 s in all (install, build, the sign-off of 3,465 s and the fault's
reruns of 239 s). signoff starts runs in the order of the rows: the 30 phases samples
and the ring first, then divider, pump, loop, lockdet, f1, counter and the phases bench
without mismatch; the loop bench, the longest, starts about 25 minutes in, so it sets the end.

**Not met (signoff/pending: ci-cost).** Under CI's load the loop bench at every corner, the
divider at ff, f1, counter and lockdet take more than a third of their bounds; the loop at ff
takes 27.5 minutes against R7's 15. Alone on the machine (load 4-6) they take about
half that: loop 619 / 664 / 1,046 s at tt / ss / ff (2026-12-20), divider 398 / 346 / 656 s
(2026-12-21, `python3 benches/divider.py --corner C`), f1 about 690 / 565 / 700 s and counter
485 / 493 / 625 s (2026-12-20, load 2-13), lockdet 300-360 s a corner. The whole run took
62.5 minutes, over the 60 that R7 asks (CI-1, on f7c2ab5 the same day, took 3,549 s but
failed at the pump's ff run). What would bring it down, not done: fewer processes than cores
(signoff's `-j`) so that the multi-process benches do not oversubscribe; the loop bench's runs
ten started nearer their first fdiv edge (each now spends about 26 ns of 224 before closing);
the counter and f1 decks split into runs that go side by side; the phases samples, 87
CPU-minutes, in fewer ngspice loads.

## What each bench runs (design review R7)

- **ring**: one ngspice session; every band's two window ends and five points on some
  bands, each reading skipped past the start's measured settling, KLU, T/40 steps; a set of
  points from the current-kick start for the two-start row.
- **loop**: band search and the tuning table on the ring deck (one session each), then side
  by side run settle (ring and dividers as the fitted bench model vcodiv, 25 ps steps, ended
  when lock and hold are shown, at most 2.74 µs) and runs ten at 16 + 0 and 15 + 7/8 (every
  block transistors, about 0.22 µs each, 12.5 ps steps at ff where 25 ps costs three times the
  Newton iterations); no in-core run (R1 made the ring deck agree with pll_core).
- **divider**: band search on the ring deck, then three pll_core runs side by side (N = 8,
  114-130 ns each; 12.5 ps steps at ff).
- **phases**: one ring-deck session for band and vctrl, then one pll_core run of about 30 ns
  at 10 ps steps (15-20 ps moved a spacing by 1-2 ps); 30 samples at tt.
- **pump**: two ngspice sessions (ring and pump side); three reference cycles a zero-charge
  search, four held cycles for the spur; a sample runs only the 800 MHz end's static error.
- **lockdet**, **f1**, **counter**: one deck each (benches/f6_lockdet.sp, f1_divider.sp,
  counter.sp).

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

