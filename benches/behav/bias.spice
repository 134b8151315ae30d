* bias -- BEHAVIOURAL BENCH MODEL, not a product circuit (the product cell is
* circuits/bias.spice). Same name and ports, so a loop deck can take either.
* Each of ib_cp and ib_rep sinks 10 uA out of the user's PMOS diode while en is
* high. The sink has a soft 50 mV compliance above vss, so a pin left without a
* load cannot run away to a negative voltage.
.subckt bias vdd vss en ib_cp ib_rep
Bcp  ib_cp  vss I = 10u*(v(en,vss) > v(vdd,vss)/2 ? 1 : 0)*min(max(v(ib_cp,vss)/0.05, 0), 1)
Brep ib_rep vss I = 10u*(v(en,vss) > v(vdd,vss)/2 ? 1 : 0)*min(max(v(ib_rep,vss)/0.05, 0), 1)
.ends bias
