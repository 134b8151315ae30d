* pfd -- BEHAVIOURAL BENCH MODEL, not a product circuit (the product cell is
* circuits/pfd.spice). Same name and ports, so a loop deck can take either.
* Tristate PFD of XSPICE digital primitives: two flip-flops with D = 1 clocked by
* the rising edges of ref and fb, reset when both are high through a 190 ps gate
* (reset delay about 200 ps in all, so no dead zone); rstb = 0 holds up = dn = 0.
* Every delay is set (XSPICE's default is 1 ns). The input bridges switch at
* vdd/2; the output bridges drive 0/vdd (referred to ground: benches keep vss = 0)
* with 10 ps ramps.
.subckt pfd vdd vss ref fb rstb up upb dn dnb
.model pfd_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model pfd_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=10p t_fall=10p)
.model pfd_dff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p ic=0)
.model pfd_rdly d_and(rise_delay=170p fall_delay=10p input_load=1e-15)
.model pfd_or d_or(rise_delay=10p fall_delay=10p input_load=1e-15)
.model pfd_inv d_inverter(rise_delay=10p fall_delay=10p input_load=1e-15)
.model pfd_one d_pullup(load=1e-15)
aadc [ref fb rstb] [dref dfb drstb] pfd_adc
aone one pfd_one
aup one dref NULL rst dup dupb pfd_dff
adn one dfb NULL rst ddn ddnb pfd_dff
* reset: both up and dn high, after the reset delay; or rstb low
aboth [dup ddn] both pfd_rdly
anrst drstb nrst pfd_inv
arst [both nrst] rst pfd_or
adac [dup dupb ddn ddnb] [up upb dn dnb] pfd_dac
.ends pfd
