* counter -- BEHAVIOURAL BENCH MODEL, not a product circuit (the product cell is
* circuits/counter.spice). Same name and ports, so a loop deck can take either.
* Divide by N = n4..n0 (binary, 8..16) counting clk's rising edges: state c runs
* 0..N-1 (c + 1 == N loads 0). tc = 1 for the clk period after the edge that loads
* 0 (one clk period each division cycle); fdiv = 1 for the first four clk periods
* of each division cycle, so it rises once a division cycle, launched by the same
* clk rising edge as tc. rstb = 0 holds c = 0, tc = fdiv = 0.
* XSPICE digital primitives, every delay set (XSPICE's default is 1 ns).
.subckt counter vdd vss clk n0 n1 n2 n3 n4 rstb fdiv tc
.model cnt_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model cnt_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=10p t_fall=10p)
.model cnt_dff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p ic=0)
.model cnt_and d_and(rise_delay=10p fall_delay=10p input_load=1e-15)
.model cnt_xor d_xor(rise_delay=10p fall_delay=10p input_load=1e-15)
.model cnt_xnor d_xnor(rise_delay=10p fall_delay=10p input_load=1e-15)
.model cnt_nor d_nor(rise_delay=10p fall_delay=10p input_load=1e-15)
.model cnt_inv d_inverter(rise_delay=10p fall_delay=10p input_load=1e-15)
aadc [clk n0 n1 n2 n3 n4 rstb] [dclk dn0 dn1 dn2 dn3 dn4 drstb] cnt_adc
arst drstb rst cnt_inv
* state register
ac0 cn0 dclk NULL rst c0 c0b cnt_dff
ac1 cn1 dclk NULL rst c1 NULL cnt_dff
ac2 cn2 dclk NULL rst c2 NULL cnt_dff
ac3 cn3 dclk NULL rst c3 NULL cnt_dff
ac4 cn4 dclk NULL rst c4 NULL cnt_dff
* i = c + 1 (i0 is c0b)
ax1 [c1 c0] i1 cnt_xor
aa1 [c1 c0] a1 cnt_and
ax2 [c2 a1] i2 cnt_xor
aa2 [c2 a1] a2 cnt_and
ax3 [c3 a2] i3 cnt_xor
aa3 [c3 a2] a3 cnt_and
ax4 [c4 a3] i4 cnt_xor
* eq: c + 1 == N, the last clk period of the division cycle
ae0 [c0b dn0] e0 cnt_xnor
ae1 [i1 dn1] e1 cnt_xnor
ae2 [i2 dn2] e2 cnt_xnor
ae3 [i3 dn3] e3 cnt_xnor
ae4 [i4 dn4] e4 cnt_xnor
aeq [e0 e1 e2 e3 e4] eq cnt_and
aneq eq neq cnt_inv
* next state: c + 1, or 0 after the last period
an0 [c0b neq] cn0 cnt_and
an1 [i1 neq] cn1 cnt_and
an2 [i2 neq] cn2 cnt_and
an3 [i3 neq] cn3 cnt_and
an4 [i4 neq] cn4 cnt_and
* tc and fdiv, registered on clk
atc eq dclk NULL rst dtc NULL cnt_dff
afn [cn2 cn3 cn4] fnext cnt_nor
afd fnext dclk NULL rst dfdiv NULL cnt_dff
adac [dfdiv dtc] [fdiv tc] cnt_dac
.ends counter
