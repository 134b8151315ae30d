# Cost of the whole-transistor loop run (design review F8)

Measured first, at tt, before the loop bench took its form.

| run | what | simulated | wall time | result |
|---|---|---|---|---|
| speed probe, 2026-12-20 | the loop deck of `benches/drumbeat.py` (pll_core, every block as transistors), open loop, cut to 60 ns; SPARSE and KLU solvers side by side, with six other ngspice runs on the machine | 60 ns | 84 s (SPARSE), 76 s (KLU) of analysis, plus about 34 s of loading | about 75-85 minutes for the 3.5 µs that settling and its 0.5 µs hold need |
| `python3 benches/drumbeat.py loop --corner tt --full` (the script of the first commit; `make loop-full` now), 2026-12-20 | band search, open-loop pre-run, then the closed loop from preset codes and vctrl = vdd/2, ref leading by 0.95 ns at the first comparison | 3.66 µs | 4,211 s of main run (70 minutes), 76 minutes in all, one thread, with four to six other runs on the machine | locked: see the README's table |

The whole-transistor run passes 30 minutes a corner (the pre-run of 230 ns alone took about
five minutes), so the loop bench in signoff makes the specification's two runs in its place
(`benches/drumbeat.py`, its docstring): the settling run with behavioural ring, replica, phase
buffers, selector and counter fitted to the corner's transistor ring (pfd, cp, lpf, bias, preset,
lockdet and outbuf as transistors), and ten reference cycles with every block as transistors,
started in lock, which show the count, the correction's sign and the power at 800 MHz. The
whole-transistor closed loop stays a make target (`make loop-full CORNER=tt`), run by hand and
recorded here and in the README.

Where the time goes (the loop helper's swap runs, 2.2 µs each, one transistor block in an
otherwise behavioural loop, tt): selector 2,094 s, counter 1,039 s, pfd 355 s, cp 339 s,
ring + replica 316 s. The transistor selector (464 devices) and counter (228) dominate.

## The loop bench's two runs

| run | corner | settle (3.5 µs after closing) | ten (about 0.21 µs after closing) |
|---|---|---|---|
| S (signoff run, `-j 6`, nine to ten ngspice runs on eight cores), 2026-12-20 | tt / ss / ff | 1,846 s / 1,898 s / not printed | 380 s / 346 s / 563 s |
| C (`.ci/run` on a clean clone of 9eb601f, signoff's default cores), 2026-12-20 | whole CI | | 2,959 s in all |

With the band search and the pre-runs, the loop bench takes about 40-45 minutes a corner under
that load, and the whole signoff run took 57 minutes (S) and the whole of CI 49 minutes (C): over the 30 minutes that CI aims at, and
within its 120. The settling run is the cost: its bench models of ring and dividers still run
at the ring's 800 MHz time step. A behavioural divider that integrates phase at the reference's
rate would shorten it; not done yet.
