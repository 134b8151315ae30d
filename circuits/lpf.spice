* lpf: loop filter, R in series with C1, C2 in parallel, from vctrl to vss.
* drumbeat-ring, the architecture, sections Leaf blocks and Loop and budgets:
* R about 11 kOhm, C1 about 25 pF, C2 = C1/50; zero 1/(2 pi R C1) = fc/3.5
* with fc = 2 MHz (about 570 kHz). Kit devices: high-poly resistor (body b to
* vss, the substrate under it) and MiM capacitors (about 2 fF/um^2).
* At tt (a small .op/.ac check): R = 10.97 kOhm, C1 = 25.2 pF, C2 = 0.51 pF,
* zero at 575 kHz.
.subckt lpf vctrl vss
XR  vctrl z vss sky130_fd_pr__res_high_po w=1 l=32.6   $ 11 kOhm: 1 um wide (matching, noise), ~330 ohm/sq
XC1a z vss sky130_fd_pr__cap_mim_m3_1 w=56 l=56        $ C1 in four 6.3 pF units (square, 56 um side)
XC1b z vss sky130_fd_pr__cap_mim_m3_1 w=56 l=56        $ C1 unit
XC1c z vss sky130_fd_pr__cap_mim_m3_1 w=56 l=56        $ C1 unit
XC1d z vss sky130_fd_pr__cap_mim_m3_1 w=56 l=56        $ C1 unit
XC2  vctrl vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ C2 = C1/50: 0.5 pF
.ends lpf
