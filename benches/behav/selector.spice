* selector -- BEHAVIOURAL BENCH MODEL, not a product circuit (the product cell is
* circuits/selector.spice). Same name and ports, so a loop deck can take either.
* The architecture's phase-switching scheme in XSPICE digital primitives:
* - MUX0: one-hot register s0..s7 (s0 after reset); clk_sw = ph(p), p the hot bit.
* - MUX1: its own one-hot register t0..t7, always MUX0's plus one (t1 after reset);
*   mux1 = ph(p+1).
* - g = clk_sw AND mux1 AND advance. s shifts (p -> p+1) on g's rising edge, when
*   ph(p+1) has risen and ph(p) is still high; t shifts on g's falling edge, while
*   clk_sw is low and masks it.
* - k-sequencer, on clk_sw's falling edge: m <= k when tc is high, else m - 1 down
*   to 0; advance <= (new m != 0). So advance is high for k clk_sw cycles after the
*   one in which tc is high, and each division cycle lasts (N + k/8) T.
* Every delay is set (XSPICE's default is 1 ns).
.subckt selector vdd vss ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 k0 k1 k2 tc rstb clk_sw
.model sel_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model sel_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=10p t_fall=10p)
.model sel_dff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p ic=0)
.model sel_and d_and(rise_delay=10p fall_delay=10p input_load=1e-15)
.model sel_or d_or(rise_delay=10p fall_delay=10p input_load=1e-15)
.model sel_xor d_xor(rise_delay=10p fall_delay=10p input_load=1e-15)
.model sel_xnor d_xnor(rise_delay=10p fall_delay=10p input_load=1e-15)
.model sel_nor d_nor(rise_delay=10p fall_delay=10p input_load=1e-15)
.model sel_inv d_inverter(rise_delay=10p fall_delay=10p input_load=1e-15)
aadc [ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 k0 k1 k2 tc rstb]
+ [d0 d1 d2 d3 d4 d5 d6 d7 dk0 dk1 dk2 dtc drstb] sel_adc
arst drstb rst sel_inv
* MUX0 register, shifts on g rising
as0 s7 g rst NULL s0 NULL sel_dff
as1 s0 g NULL rst s1 NULL sel_dff
as2 s1 g NULL rst s2 NULL sel_dff
as3 s2 g NULL rst s3 NULL sel_dff
as4 s3 g NULL rst s4 NULL sel_dff
as5 s4 g NULL rst s5 NULL sel_dff
as6 s5 g NULL rst s6 NULL sel_dff
as7 s6 g NULL rst s7 NULL sel_dff
* MUX1 register, shifts on g falling
agb g gb sel_inv
at0 t7 gb NULL rst t0 NULL sel_dff
at1 t0 gb rst NULL t1 NULL sel_dff
at2 t1 gb NULL rst t2 NULL sel_dff
at3 t2 gb NULL rst t3 NULL sel_dff
at4 t3 gb NULL rst t4 NULL sel_dff
at5 t4 gb NULL rst t5 NULL sel_dff
at6 t5 gb NULL rst t6 NULL sel_dff
at7 t6 gb NULL rst t7 NULL sel_dff
* MUX0: clk_sw = OR(s_i AND ph_i)
am00 [s0 d0] m00 sel_and
am01 [s1 d1] m01 sel_and
am02 [s2 d2] m02 sel_and
am03 [s3 d3] m03 sel_and
am04 [s4 d4] m04 sel_and
am05 [s5 d5] m05 sel_and
am06 [s6 d6] m06 sel_and
am07 [s7 d7] m07 sel_and
amux0 [m00 m01 m02 m03 m04 m05 m06 m07] clk sel_or
* MUX1: mux1 = OR(t_i AND ph_i)
am10 [t0 d0] m10 sel_and
am11 [t1 d1] m11 sel_and
am12 [t2 d2] m12 sel_and
am13 [t3 d3] m13 sel_and
am14 [t4 d4] m14 sel_and
am15 [t5 d5] m15 sel_and
am16 [t6 d6] m16 sel_and
am17 [t7 d7] m17 sel_and
amux1 [m10 m11 m12 m13 m14 m15 m16 m17] mux1 sel_or
ag [clk mux1 adv] g sel_and
* k-sequencer on clk_sw falling: m <= tc ? k : (m != 0 ? m - 1 : 0)
aclkb clk clkb sel_inv
am0 mn0 clkb NULL rst m0 NULL sel_dff
am1 mn1 clkb NULL rst m1 NULL sel_dff
am2 mn2 clkb NULL rst m2 NULL sel_dff
* decrement: d0 = ~m0, d1 = m1 xnor m0, d2 = m2 xor nor(m1, m0)
adc0 m0 dec0 sel_inv
adc1 [m1 m0] dec1 sel_xnor
abr1 [m1 m0] br1 sel_nor
adc2 [m2 br1] dec2 sel_xor
anz [m0 m1 m2] nz sel_or
antc dtc ntc sel_inv
ah0 [ntc nz dec0] h0 sel_and
ah1 [ntc nz dec1] h1 sel_and
ah2 [ntc nz dec2] h2 sel_and
al0 [dtc dk0] l0 sel_and
al1 [dtc dk1] l1 sel_and
al2 [dtc dk2] l2 sel_and
amn0 [h0 l0] mn0 sel_or
amn1 [h1 l1] mn1 sel_or
amn2 [h2 l2] mn2 sel_or
aadvn [mn0 mn1 mn2] advn sel_or
aadv advn clkb NULL rst adv NULL sel_dff
adac [clk] [clk_sw] sel_dac
.ends selector
