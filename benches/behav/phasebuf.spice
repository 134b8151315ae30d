* phasebuf -- BEHAVIOURAL BENCH MODEL, not a product circuit (the product cell is
* circuits/phasebuf.spice). Same name and ports, so a loop deck can take either.
* An ideal comparator on inp - inn (gain set by 30 mV) to CMOS levels, through
* 1 kOhm into 15 fF: outputs switch in about 15-30 ps, outp and outn matched.
* Takes the behavioural or the transistor ring (any differential level).
.subckt phasebuf vdd vss inp inn outp outn
Bp xp vss V = v(vdd,vss)*(0.5 + 0.5*tanh(v(inp,inn)/0.03))
Bn xn vss V = v(vdd,vss)*(0.5 - 0.5*tanh(v(inp,inn)/0.03))
Rp xp outp 1k
Rn xn outn 1k
Cp outp vss 15f
Cn outn vss 15f
.ends phasebuf
