* lockdet -- BEHAVIOURAL BENCH MODEL, not a product circuit (the product cell is
* circuits/lockdet.spice). Same name and ports, so a loop deck can take either.
* x = up OR dn. Flip-flop a marks that x rose in this reference cycle; a delayed
* by 590 ps (PFD reset delay 200 ps + 400 ps window, less the gates) clocks
* flip-flop b, which samples x: b = 1 when the pulse was wider than the reset
* delay plus the window. On ref's falling edge inlock <= a AND NOT b (1 = phase
* error within the window, of either sign); a and b are then cleared by a
* 100 ps pulse. XSPICE digital primitives with every delay set (default 1 ns).
.subckt lockdet vdd vss ref up dn inlock
.model ld_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model ld_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=20p t_fall=20p)
.model ld_dff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p ic=0)
.model ld_or d_or(rise_delay=10p fall_delay=10p input_load=1e-15)
.model ld_and d_and(rise_delay=30p fall_delay=30p input_load=1e-15)
.model ld_inv d_inverter(rise_delay=10p fall_delay=10p input_load=1e-15)
.model ld_win d_buffer(rise_delay=570p fall_delay=10p input_load=1e-15)
.model ld_d100 d_buffer(rise_delay=100p fall_delay=100p input_load=1e-15)
.model ld_one d_pullup(load=1e-15)
aadc [ref up dn] [dref dup ddn] ld_adc
aone one ld_one
ax [dup ddn] x ld_or
aa one x NULL clr a NULL ld_dff
awin a ad ld_win
ab x ad NULL clr b bb ld_dff
agood [a bb] good ld_and
anref dref nref ld_inv
ainl good nref NULL NULL dinl NULL ld_dff
* clear a and b just after ref falls (after inlock has sampled them)
arefd dref refd ld_d100
aclr [nref refd] clr ld_and
adac [dinl] [inlock] ld_dac
.ends lockdet
