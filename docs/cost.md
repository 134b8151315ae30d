# Cost of the whole-transistor loop run (design review F8)

Measured first, at tt, before the loop bench took its form.

| run | what | simulated | wall time | result |
|---|---|---|---|---|
| speed probe, 2026-12-20 | the loop deck of `benches/drumbeat.py` (pll_core, every block as transistors), open loop, cut to 60 ns; SPARSE and KLU solvers side by side, with six other ngspice runs on the machine | 60 ns | 84 s (SPARSE), 76 s (KLU) of analysis, plus about 34 s of loading | about 75-85 minutes for the 3.5 µs that settling and its 0.5 µs hold need |
| `python3 benches/drumbeat.py loop --corner tt --full` (the script of the first commit; `make loop-full` now), 2026-12-20 | band search, open-loop pre-run, then the closed loop from preset codes and vctrl = vdd/2, ref leading by 0.95 ns at the first comparison | 3.66 µs | 4,211 s of main run (70 minutes), 76 minutes in all, one thread, with four to six other runs on the machine | locked: see the README's table |

The whole-transistor run passes 30 minutes a corner (the pre-run of 230 ns alone took about
five minutes), so the loop bench in signoff makes the specification's two runs in its place
(`benches/drumbeat.py`, its docstring): the settling run with ring, phase buffers, selector and
counter as one bench model fitted to the corner's transistor ring (bias, replica, pfd, cp, lpf,
preset, lockdet and outbuf as transistors; see below), and ten reference cycles with every block as transistors,
started in lock, which show the count, the correction's sign and the power at 800 MHz. The
whole-transistor closed loop stays a make target (`make loop-full CORNER=tt`), run by hand and
recorded here and in the README.

Where the time goes (the loop helper's swap runs, 2.2 µs each, one transistor block in an
otherwise behavioural loop, tt): selector 2,094 s, counter 1,039 s, pfd 355 s, cp 339 s,
ring + replica 316 s. The transistor selector (464 devices) and counter (228) dominate.

## The loop bench's two runs

Up to commit 8fbcd78 the settling run kept a ring-rate bench model: a behavioural ring with
eight phases, behavioural phase buffers, and the selector and counter as XSPICE gates, all at
800 MHz. It cost about 30 minutes a corner, and the loop bench 40-45:

| run | corner | settle (3.5 µs after closing) | ten (about 0.21 µs after closing) |
|---|---|---|---|
| S (signoff run, `-j 6`, nine to ten ngspice runs on eight cores), 2026-12-20 | tt / ss / ff | 1,846 s / 1,898 s / not printed | 380 s / 346 s / 563 s |
| C (`.ci/run` on a clean clone of 9eb601f, signoff's default cores), 2026-12-20 | whole CI | | 2,959 s in all |

CI on 8fbcd78 took 3,640 s and ended in SIGNOFF FAIL. Its printed part shows only pending
rows; the rest was in its report, which CI does not print. The likely cause, not confirmed:
the loop bench at one corner ran past its 60 minutes (`minutes = 60` in
signoff/drumbeat.toml; S took 57 minutes at ff with less load).

Since then the settling run puts one bench model, vcodiv (benches/behav/vcodiv.spice), in place
of ring, phase buffers, selector and counter: a phase integrator of the ring's tuning table whose
fdiv rises every N + k/8 ring periods. No 800 MHz signal is left, and bias, replica, pfd, cp,
lpf, preset, lockdet and outbuf stay transistors. Development runs of
`python3 benches/drumbeat.py loop --corner C --out /tmp/loop-C2` (work tree after 8fbcd78,
2026-12-20, three corners and one helper's runs side by side, max step of run settle 100 ps):

| corner | settle, 100 ps max step | ten | lock (µs) / static error (ps), run settle | ten: count / sign errors |
|---|---|---|---|---|
| tt | 117 s | 292 s | 0.595 / -15.2 | 0 / 0 |
| ss | 109 s | 293 s | 1.155 / -19.6 | 0 / 0 |
| ff | 100 s | 743 s | 0.455 / -22.4 | 0 / 0 |

The same settling run at tt with a 25 ps max step (the other runs' step) took 366 s and gave
0.575 µs and -8.1 ps: the 100 ps step moved the static error by 7 ps. The bench keeps 25 ps
(`TMAX_SETTLE`). In the signoff run S2 (README; six to nine other ngspice runs on the eight
cores) the settling run took 526 s, 537 s and 452 s and run ten 439 s, 401 s and 635 s at tt,
ss and ff; the whole signoff run took 37 minutes (its spec check 2,229 s).

**D**, `.ci/run` on a clean clone of f1b4c14 with an empty HOME (2026-12-20, signoff's default
cores, nothing else running): 2,245 s in all, SIGNOFF OPEN (exit 0); the spec check 2,206 s.
Settling run 402 s / 429 s / 380 s and run ten 465 s / 405 s / 702 s at tt / ss / ff, the loop
bench about 30 minutes at ff with its band search, in-core ring run and pre-runs. That is still
over the 30 minutes that CI aims at: the ten-cycle run on transistors (about 0.3 µs with its
pre-run, at the ring's time step) and the open-loop in-core run are now the cost. Starting the
ring deck from the same .ic state as pll_core's decks would make the in-core run unneeded
(docs/ring_bank.md); not done while the bank's plates float.

**E**, `.ci/run` on a clean clone of 44cd9aa (the same bench, which now also fails a band whose
table does not reach the target), 2026-12-20: 2,491 s, SIGNOFF OPEN (exit 0), the spec check
2,448 s; settling run 425 s / 439 s / 469 s and run ten 543 s / 506 s / 768 s at tt / ss / ff;
the same figures as D.
