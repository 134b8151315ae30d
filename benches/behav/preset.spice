* preset -- BEHAVIOURAL BENCH MODEL, not a product circuit (the product cell is
* circuits/preset.spice). Same name and ports, so a loop deck can take either.
* While en is high, a 200 Ohm switch ties vctrl to vdd/2 (5 ns with C1 = 25 pF);
* off (no current at all) when en is low. The switch turns over +-0.1 V of en
* around vdd/2.
.subckt preset vdd vss en vctrl
Bpre vctrl vss I = (v(vctrl,vss) - v(vdd,vss)/2)/200*min(max((v(en,vss) - v(vdd,vss)/2)/0.2 + 0.5, 0), 1)
.ends preset
