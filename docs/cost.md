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
