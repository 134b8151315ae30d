* vcodiv -- BEHAVIOURAL BENCH MODEL, not a product circuit. The settling run's
* oscillator and dividers in one: ring, phase buffers, selector and counter of pll_core
* (circuits/ring.spice, phasebuf.spice, selector.spice, counter.spice) give way to it.
* A phase integrator in cycles of fdiv:
*     phi(t) = integral of f_ring(vctrl) / (N + k/8) dt,   fdiv rises as phi - 1/4 crosses an integer
* The phase-switching divider counts N ring periods and steps k eighths of one each
* division cycle, so each fdiv period is N + k/8 ring periods exactly: the same phase.
* f_ring(vctrl) is the transistor ring's tuning curve in the chosen band at this corner,
* piecewise linear through the loop bench's ring runs (benches/drumbeat.py, step 1),
* with its end segments carried on to 0 V and vdd (floored at 1% of the table's lowest
* frequency). The bench writes that table, divided by N + k/8, into @TABLE@ as
* vctrl, f pairs, and vdd into @VDD@.
* No ring-rate signal is left, so the run's cost is that of the transistor pfd, cp,
* lpf, lockdet and preset, not of 800 MHz phases through the selector (design review F8).
* fdiv = vdd/2 (1 + tanh(100 sin(2 pi (phi - 1/4)))): a 50% square wave whose edges take
* about 70 ps (10-90%) at 50 MHz, rising where phi is an integer + 1/4 (the first about
* 5 ns after time 0), low at time 0.
* The counter's clk-to-fdiv delay is left out: a constant phase offset the loop removes.
* outbuf's input ph0 is held low (its clk_out is not used by the settling run).
.subckt vcodiv vdd vss vctrl fdiv ph0
* frequency of fdiv in Hz, from the table
Bf fhz vss V = pwl(v(vctrl,vss), @TABLE@)
* 1 pF charged by f * 1 pA: v(phi) counts fdiv cycles; 1e15 Ohm only gives a DC path,
* and phi starts at 0 (no current in the operating point)
Bphi vss phi I = (time > 0 ? 1 : 0) * v(fhz,vss) * 1e-12
Cphi phi vss 1p
Rphi phi vss 1e15
Bfdiv fdiv vss V = @VDD@ / 2 * (1 + tanh(100 * sin(2 * pi * (v(phi,vss) - 0.25))))
vph0 ph0 vss 0
.ends vcodiv
