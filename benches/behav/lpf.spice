* lpf -- BEHAVIOURAL BENCH MODEL, not a product circuit (the product cell is
* circuits/lpf.spice). Same name and ports, so a loop deck can take either.
* Ideal elements: R = 11 kOhm in series with C1 = 25 pF, C2 = 0.5 pF in parallel
* (the architecture's first numbers: zero at fc/3.5, C2 = C1/50).
.subckt lpf vctrl vss
R1 vctrl x 11k
C1 x vss 25p
C2 vctrl vss 0.5p
.ends lpf
