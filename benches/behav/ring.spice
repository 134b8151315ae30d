* ring -- BEHAVIOURAL BENCH MODEL, not a product circuit (the product cell is
* circuits/ring.spice). Same name and ports, so a loop deck can take either.
* A noiseless phase integrator: phi (in cycles) grows at
*     f = bring_f0/(1 + bring_kb*b) * (1 + bring_kr*(v(vbn) - vdd/2))
* with b = b4..b0 the band code (bit = 1 adds capacitance: a higher code is slower).
* It reads the tuning from vbn, which the behavioural replica sets equal to vctrl:
* use it with the behavioural replica only (see benches/behav/replica.spice).
* Outputs: oip = vdd - vsw/2 + vsw/2*s(phi - i/8), oin = vdd - vsw/2 - vsw/2*s(phi - i/8),
* s(x) = tanh(3 sin(2 pi x))/tanh(3); so o(i)p lags o(i-1)p by T/8 and o0n lags o3p by
* T/8. Levels are those of the symmetric-load ring (differential, swing vsw down from vdd).
* The parameters are global so that a bench can fit them to the ring bench; the
* defaults give 850 MHz at code 0 and vctrl = vdd/2, Kvco = 0.25/V * f (200 MHz/V at 800 MHz).
.param bring_f0 = 850e6
.param bring_kb = 0.035
.param bring_kr = 0.25
.param bring_vsw = 0.6
.subckt ring vdd vss vbp vbn b0 b1 b2 b3 b4 o0p o0n o1p o1n o2p o2n o3p o3n
* band code: the bits are static codes, so a hard threshold is fine
Bband band vss V = (v(b0,vss) > v(vdd,vss)/2 ? 1 : 0) + (v(b1,vss) > v(vdd,vss)/2 ? 2 : 0)
+ + (v(b2,vss) > v(vdd,vss)/2 ? 4 : 0) + (v(b3,vss) > v(vdd,vss)/2 ? 8 : 0)
+ + (v(b4,vss) > v(vdd,vss)/2 ? 16 : 0)
* frequency in GHz (floored at 1% of f0 so a railed vctrl cannot stop or reverse it)
Bfreq fghz vss V = max(bring_f0/(1 + bring_kb*v(band,vss))*(1 + bring_kr*(v(vbn,vss) - v(vdd,vss)/2)), 0.01*bring_f0)*1e-9
* phase integrator: 1 pF charged by f*1 pF, so v(phi) counts cycles; it starts at
* 0 in the operating point (no current at time 0); 1e15 Ohm only gives the node a DC path
Bphi vss phi I = (time > 0 ? 1 : 0)*v(fghz,vss)*1e-3
Cphi phi vss 1p
Rphi phi vss 1e15
Bo0p o0p vss V = v(vdd,vss) - bring_vsw/2*(1 - tanh(3*sin(2*pi*(v(phi,vss) - 0/8)))/tanh(3))
Bo0n o0n vss V = v(vdd,vss) - bring_vsw/2*(1 + tanh(3*sin(2*pi*(v(phi,vss) - 0/8)))/tanh(3))
Bo1p o1p vss V = v(vdd,vss) - bring_vsw/2*(1 - tanh(3*sin(2*pi*(v(phi,vss) - 1/8)))/tanh(3))
Bo1n o1n vss V = v(vdd,vss) - bring_vsw/2*(1 + tanh(3*sin(2*pi*(v(phi,vss) - 1/8)))/tanh(3))
Bo2p o2p vss V = v(vdd,vss) - bring_vsw/2*(1 - tanh(3*sin(2*pi*(v(phi,vss) - 2/8)))/tanh(3))
Bo2n o2n vss V = v(vdd,vss) - bring_vsw/2*(1 + tanh(3*sin(2*pi*(v(phi,vss) - 2/8)))/tanh(3))
Bo3p o3p vss V = v(vdd,vss) - bring_vsw/2*(1 - tanh(3*sin(2*pi*(v(phi,vss) - 3/8)))/tanh(3))
Bo3n o3n vss V = v(vdd,vss) - bring_vsw/2*(1 + tanh(3*sin(2*pi*(v(phi,vss) - 3/8)))/tanh(3))
.ends ring
