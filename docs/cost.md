# Cost of the benches (design review F8, R7)

## The last CI run, pinned to 4 cores (2026-12-23)

`d=$(mktemp -d) && git clone -q . "$d/main" && cp -r ../shared "$d/shared" && cd "$d/main" &&
HOME=$(mktemp -d) CI=true taskset -c 0-3 bash .ci/run` on this machine (8 cores, four of them
given to CI; signoff's default -j, the affinity mask's 4).

**CI-12**, commit 8edd76d (08:00-09:09 UTC): 4,129 s (68.8 minutes, within the 90 that a 4-core
run is allowed), **262.2 CPU-minutes** (258.5 user + 3.6 system), exit 0: SIGNOFF OPEN, the spec
check OPEN (36 of 46 items passed in 3,452 s, every other one in signoff/pending), the faults
check PASS (both faults caught, 658 s), the lock check PASS. The benches' own CPU time
(bench_cpu_minutes, each bench's last line: its process and the ngspice processes it waited
for) adds up to 227.8 CPU-minutes for the spec check's 87 runs: phases 67.2 (30 samples and
three corners), loop 46.7, model 34.5, divider 23.8, pump 14.3, f1 13.7, ring 11.0, counter
10.5, lockdet 6.2. CI's CPU time is over both budgets, 120 CPU-minutes for the analog benches
and 170 with everything built (signoff/pending, ci-cpu): on a 2-core machine it would take
about two and a quarter hours.

Each bench's wall time and CPU-minutes per corner in CI-12 (wall: from its run folder's header
to its last output, with three other benches beside it on 4 cores; CPU: the bench's own
bench_cpu_minutes), its `minutes` bound, and the bound against 1.5 times the CPU-minutes at
its slowest corner:

| bench | bound (min) | tt | ss | ff | 30 samples at tt | 1.5 x slowest |
|---|---|---|---|---|---|---|
| ring | 30 | 189 s, 3.06 | 299 s, 3.68 | 360 s, 4.25 | | 6.4 |
| phases | 30 | 132 s, 1.72 | 109 s, 1.65 | 75 s, 1.73 | 56-237 s (mean 120), 1.49-2.89 | 4.3 |
| divider | 45 | 376 s, 7.11 | 390 s, 7.13 | 451 s, 9.56 | | 14.3 |
| pump | 30 | 130 s, 0.93 | 109 s, 0.92 | 217 s, 2.98 | 14-27 s (mean 19), 0.25-0.38 | 4.5 |
| model | 45 | 670 s, 9.58 | 734 s, 10.22 | 1,282 s, 14.70 | | 22.1 |
| loop | 60 | 636 s, 14.19 | 608 s, 12.48 | 939 s, 20.03 | | 30.0 |
| lockdet | 30 | 157 s, 1.90 | 132 s, 2.19 | 115 s, 2.09 | | 3.3 |
| f1 | 40 | 294 s, 4.53 | 288 s, 4.28 | 261 s, 4.88 | | 7.3 |
| counter | 30 | 192 s, 3.54 | 158 s, 3.19 | 172 s, 3.76 | | 5.6 |

Every bound holds at least 1.5 times its bench's CPU-minutes at its slowest corner.

**CI-11**, commit 1664ca6 (the same circuits and benches but for the CPU line and the model's
shared function): 4,569 s, 286.4 CPU-minutes (282.6 user + 3.9 system), exit 0, SIGNOFF OPEN
(spec 36 of 46, faults PASS in 765 s). It grew from CI-10a's 240.0 with the phases bench's
longer runs (each sample now waits for the divider's first burst of moves, which comes late in
most samples) and the model's pump measurements with vctrl free (loop_parts, in the model and
loop benches at each corner). Its wall times per corner: ring 204 / 277 / 365 s, phases
129 / 110 / 129, divider 239 / 296 / 313, pump 115 / 112 / 271, model 779 / 819 / 1,802, loop
879 / 796 / 1,111, lockdet 229 / 177 / 147, f1 217 / 212 / 314, counter 155 / 173 / 127 (tt / ss
/ ff); it printed no CPU time per bench.

## CI-10a and CI-10b (2026-12-23, commits abdf638 and 8dcab6e)

- **CI-10a**, commit abdf638: 3,857 s (64.3 minutes, within the 90 that a 4-core run is
  allowed), **240.0 CPU-minutes** (236.6 user + 3.4 system), SIGNOFF FAIL: the spec check
  OPEN (35 of 46 items passed, every other one pending), but the fault cp_nmos_reference_fingers
  was not caught: under it the pump bench at ss exited 1 (its zero-charge search met three
  cycles that did not rise, far from the zero), and a crash is no catch. Mended in 8dcab6e.
- **CI-10b**, commit 8dcab6e: its spec check ended OPEN at 4,001 s (35 of 46 items); the session
  ended before its faults check, so its verdict is not known.

Each bench's wall time per corner in CI-10a, from its run folder's header to its last output,
with three other benches beside it on 4 cores (seconds; the 30 samples at tt: range and mean):

| bench | bound (min) | tt | ss | ff | 30 samples at tt |
|---|---|---|---|---|---|
| ring | 30 | 196 | 233 | 308 | |
| phases | 30 | 117 | 107 | 99 | 59-253 (mean 108; now 800 and 400 MHz a sample) |
| divider | 45 | 292 | 385 (with the cold case) | 265 | |
| pump | 30 | 92 | 68 | 192 (with the hot case) | 13-29 (mean 17) |
| model | 45 | 591 | 576 | 1,263 | |
| loop | 60 | 535 | 617 | 878 | |
| lockdet | 30 | 122 | 162 | 148 | |
| f1 | 40 | 234 | 240 | 275 | |
| counter | 30 | 178 | 142 | 164 | |

CPU-minutes at each bench's slowest corner, from runs by hand on these circuits (user +
system of the bench's processes, 2026-12-22 and 23), against the bound's 1.5 times: ring about
4 at ff (one session, wall 4.1 minutes) against 30; phases 1.5-2.4 a sample against 30;
divider about 7 at ss (four pll_core runs of 1.2-1.6 and four ring searches) against 45;
pump 3.0 at ff against 30; model 8.8 at ff against 45; loop 15.2 at ff against 60; lockdet
1.7 at ff (serial) against 30; f1 3.7 at ff against 40; counter 4.1 at ff (serial) against 30.
Every bound holds at least 1.5 times its bench's CPU-minutes.

The faults' reruns (the pump bench and the model bench at three corners each) took 738 s.
CI's CPU time (240 CPU-minutes) is over the 120 for the analog benches that the architecture
sets (signoff/pending, ci-cpu); on a 2-core machine it would take about two hours.

## Earlier runs

Each bench's time per corner in the last CI run, **CI-6**: `.ci/run` on a clean clone of
commit 5987190 with an empty HOME, 2026-12-21, signoff's default cores on this machine (8
cores). Times are wall-clock seconds from signoff's start of a bench's run at that corner (its
folder's header) to its last output (the run folder's command.log), with everything else of
the sign-off running beside it. "Third" is a third of the bench's `minutes` bound
(signoff/drumbeat.toml): each bound holds at least three times the bench's time run alone at
its slowest corner; the times under CI's load are recorded here, not gated. "Alone at ff" is
the bench run by hand at ff (`python3 benches/<bench>.py --corner ff`, benches/run_deck.py for
the decks, `python3 benches/drumbeat.py model --corner ff`), with at most 8 ngspice processes
on the machine's 8 cores: after CI-3 for the benches that did not change since (on ffe690f),
and for the model bench on 2026-12-21 with its tt run beside it; ff is the slowest corner of
most benches.

| bench | bound (min) | third (s) | tt (s) | ss (s) | ff (s) | 30 samples at tt (s each) | alone at ff (s) | alone within a third? |
|---|---|---|---|---|---|---|---|---|
| ring | 30 | 600 | 206 | 254 | 259 | | 560 | yes (93% of a third) |
| phases | 30 | 600 | 177 | 108 | 105 | 64-96 (mean 83) | 184 | yes |
| divider | 45 | 900 | 322 | 305 | 725 | | 497 | yes |
| pump | 30 | 600 | 108 | 128 | 137 | 32-70 (mean 45) | 171 | yes |
| model | 45 | 900 | 1,246 | 1,139 | 1,465 | | 394 | yes |
| loop | 60 | 1,200 | 1,037 | 1,079 | 1,357 | | 796 | yes |
| lockdet | 30 | 600 | 278 | 256 | 274 | | 97 | yes |
| f1 | 40 | 800 | 413 | 345 | 352 | | 266 | yes |
| counter | 30 | 600 | 244 | 234 | 247 | | 232 | yes |

CI-6 took 2,816 s in all, with the sign-off's two faults' reruns (579 s: the pump bench at three
corners for cp_nmos_reference_fingers, the model bench at three corners for
lpf_r_drawn_in_xhigh_poly), and **326.2 CPU-minutes** (322.2 user + 4.0 system: `.ci/run`'s
own count of everything it ran). CI-5 (on f6f53d0, the same benches but for the loop's model
parts) took 3,150 s. The loop bench's runs in CI-6 at ff: settle, ten and ten_frac end 1,356 s
after its start; the model bench at ff: its characterisation 1,459 s (under a load average of
14-25: the same run alone takes 389 s), the model itself 6 s.

**The model bench** (mode model of benches/drumbeat.py): alone at ff (with its tt run beside it)
394 s wall and 692 CPU-s; at tt 278 s and 476 CPU-s. Its parts, side by side (--jobs 3): the
ring's two search-deck sessions (53 readings; 111 s wall at tt, 162 s at ff), loop_parts (pump
DC sweeps, the PFD and the filter: 28-40 s, CPU 28-39 s), ring_noise (the impulse sensitivity,
.noise runs: 95-156 s wall, 80-90 CPU-s) and phase_delays (one load and six transients:
235 / 187 / 368 CPU-s at tt / ss / ff; the six operating points of the mismatch samples take
116 s of ff's). The model's own evaluation (every ratio's lock, 125-128 relocks, 9 jitter
budgets and 48 spur runs) takes 5-17 s.

**Not met (signoff/pending: ci-cpu).** CI's CPU time, 326.2 CPU-minutes in CI-6, is over the 200
that design review R19 sets for everything built (on a 2-core machine 120 minutes hold 240);
the model bench added about 45 CPU-minutes (three corners and the fault's three reruns), and the
loop bench the model's parts (about 1 CPU-minute a corner). The benches still run a fixed
number of processes side by side and signoff's `-j` does not follow the machine (R21). Both are
the corners' review's checks part.

## What each bench runs (design review R7)

- **model**: two search-deck sessions for the ring (every band's centre, the logic's search for
  800 MHz, three bands' tuning shapes at seven points), and beside them loop_parts (33 DC
  sweeps in one batch run, one pipe session for the .ac, the pins' skew and the zero-offset
  charges), ring_noise (two threads: one transient with 24 kicks and its twin, then the
  .noise runs at the cycle's bias points) and phase_delays (one load of pll_core open loop,
  the nominal transient and five mismatch samples set by `alter`), all through one slot pool
  of --jobs processes, but for loop_parts' pipe session.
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
  The model's pump, PFD and filter (benches/loop_parts.py, about a CPU-minute) run beside
  the runs, outside the slots, for model_error_pct.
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

