* pll_core: drumbeat-ring's analog core, the twelve leaf blocks wired as the
* architecture's block diagram plans (ports in the order of the architecture,
* section Leaf blocks). Not a listed cell: benches .include it after the cells.
*
* Phase order: ring stage i gives oip/oin; o(i)p lags o(i-1)p by T/8 and o0n lags
* o3p by T/8, so buffer i gives ph(i) from its true output and ph(i+4) from its
* complement: ph0..ph7 lag in order by T/8.
.subckt pll_core vdd vss ref rstb en n0 n1 n2 n3 n4 k0 k1 k2 b0 b1 b2 b3 b4
+ i0 i1 i2 i3 cp_en preset_en clk_out fdiv inlock vctrl
xbias  vdd vss en ib_cp ib_rep bias
xrep   vdd vss vctrl ib_rep vbp vbn replica
xring  vdd vss vbp vbn b0 b1 b2 b3 b4 o0p o0n o1p o1n o2p o2n o3p o3n ring
xpb0   vdd vss o0p o0n ph0 ph4 phasebuf
xpb1   vdd vss o1p o1n ph1 ph5 phasebuf
xpb2   vdd vss o2p o2n ph2 ph6 phasebuf
xpb3   vdd vss o3p o3n ph3 ph7 phasebuf
xsel   vdd vss ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 k0 k1 k2 tc rstb clk_sw selector
xcnt   vdd vss clk_sw n0 n1 n2 n3 n4 rstb fdiv tc counter
xpfd   vdd vss ref fdiv rstb up upb dn dnb pfd
xcp    vdd vss up upb dn dnb i0 i1 i2 i3 ib_cp cp_en vctrl cp
xlpf   vctrl vss lpf
xpre   vdd vss preset_en vctrl preset
xld    vdd vss ref up dn inlock lockdet
xob    vdd vss ph0 clk_out outbuf
.ends pll_core
