* replica -- BEHAVIOURAL BENCH MODEL, not a product circuit (the product cell is
* circuits/replica.spice). Same name and ports, so a loop deck can take either.
* In behavioural mode the replica only passes the tuning on to the behavioural
* ring: vbn = vctrl (ideal buffer, no load on vctrl) and vbp = vdd - 0.6 V, a
* constant that stands for the low level of the symmetric-load swing.
* The behavioural ring reads vbn as vctrl, so it works with this replica only,
* not with the transistor replica (whose vbn is a tail bias); the transistor
* ring needs the transistor replica. Use ring and replica as a pair.
.subckt replica vdd vss vctrl ib vbp vbn
* stands for the diode-connected PMOS at ib: 10 uA from the bias drops 0.6 V
Rib  vdd ib 60k
Evbn vbn vss vctrl vss 1
Bvbp vbp vss V = v(vdd,vss) - 0.6
.ends replica
