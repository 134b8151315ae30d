* cp -- BEHAVIOURAL BENCH MODEL, not a product circuit (the product cell is
* circuits/cp.spice). Same name and ports, so a loop deck can take either.
* Icp = 12.5 uA x (code + 1), code = i3..i0, scaled by the bias current that ib
* takes (10 uA nominal) through a 60 kOhm stand-in for the diode PMOS.
* up sources Icp into out, dn sinks Icp from out; en = 0 leaves out floating
* (no current). Each current turns over +-0.1 V around vdd/2 of its control and
* fades within 0.1 V of the rail it comes from (compliance). upb and dnb are
* ignored (the transistor pump uses them).
.subckt cp vdd vss up upb dn dnb i0 i1 i2 i3 ib en out
Rib vdd ib 60k
Bcode code vss V = (v(i0,vss) > v(vdd,vss)/2 ? 1 : 0) + (v(i1,vss) > v(vdd,vss)/2 ? 2 : 0)
+ + (v(i2,vss) > v(vdd,vss)/2 ? 4 : 0) + (v(i3,vss) > v(vdd,vss)/2 ? 8 : 0)
Bicp icp vss V = 12.5*(v(code,vss) + 1)*min(max(v(vdd,ib)/0.6, 0), 2)
* icp in uA; en, up and dn as 0..1
Ben  gen vss V = min(max((v(en,vss) - v(vdd,vss)/2)/0.2 + 0.5, 0), 1)
Bup vss out I = 1e-6*v(icp,vss)*v(gen,vss)*min(max((v(up,vss) - v(vdd,vss)/2)/0.2 + 0.5, 0), 1)*min(max(v(vdd,out)/0.1, 0), 1)
Bdn out vss I = 1e-6*v(icp,vss)*v(gen,vss)*min(max((v(dn,vss) - v(vdd,vss)/2)/0.2 + 0.5, 0), 1)*min(max(v(out,vss)/0.1, 0), 1)
.ends cp
