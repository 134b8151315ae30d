* outbuf -- BEHAVIOURAL BENCH MODEL, not a product circuit (the product cell is
* circuits/outbuf.spice). Same name and ports, so a loop deck can take either.
* An ideal CMOS buffer (threshold vdd/2) with a 100 Ohm output resistance: it
* draws no supply current, so it says nothing about power.
.subckt outbuf vdd vss in out
Bo xo vss V = v(vdd,vss)*(0.5 + 0.5*tanh((v(in,vss) - v(vdd,vss)/2)/0.03))
Ro xo out 100
.ends outbuf
