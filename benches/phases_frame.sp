* drumbeat-ring phases bench: the frame around pll_core, shared by benches/phases.sp (the
* main runs) and benches/phases_ring.sp (step 1, the band search). Not a deck: the script
* fills the fields in at-signs and both decks include it after the cells, so that both
* instantiate the same devices in the same order up to the phase buffers, and a mismatch
* sample (one .option seed) draws the same values for bias, replica, ring and phase
* buffers in both: the band and vctrl found in step 1 hold for the ring of the main runs.
*
* Codes and controls enter through kit buffers and a short wire (design review R5):
* sky130_fd_sc_hd__buf_2 for each code and control bit, sky130_fd_sc_hd__clkbuf_4 for ref
* (held low), on their own supply, so that vvdd carries pll_core's current alone. The
* pins that only the blocks left out of the bench's core take (ref, i0..i3, cp_en,
* preset_en; benches/phases.py, phases_core) are then held by plain sources.

* a kit buffer and about 100 um of wire (100 Ohm, 5 fF) from a source to a pll_core pin
.subckt bitdrv vdrv in out
xb in 0 0 vdrv vdrv x sky130_fd_sc_hd__buf_2
rw x out 100
cw out 0 5f
.ends bitdrv
.subckt clkdrv vdrv in out
xb in 0 0 vdrv vdrv x sky130_fd_sc_hd__clkbuf_4
rw x out 100
cw out 0 5f
.ends clkdrv

vvdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
* vctrl forced (loop open); the filter, where the core has it, hangs on it
vvc vctrl 0 @VCTRL@
* rstb low for the first 7.5 ns (the counter's synchronous reset needs clk_sw edges while
* the ring starts, and the phase buffers' AC-coupled inputs settle from the kick within
* about 15 ns at ss: the first edge used comes about 9 ns after rstb rises), released
* with a 300 ps edge (benches/phases.py, T_RSTB)
vrstbs rstbs 0 pwl(0 0 7.5n 0 7.8n {vdd})
xdrstb vdrv rstbs rstb bitdrv
* code bits (band b0..b4, N n0..n4, k k0..k2), en, and the pins the core leaves unused
@CODES@
xpll vdd 0 ref rstb en n0 n1 n2 n3 n4 k0 k1 k2 b0 b1 b2 b3 b4 i0 i1 i2 i3 cp_en preset_en
+ clk_out fdiv inlock vctrl pll_core
* the clock tree's root on clk_out; the logic's inputs on fdiv and inlock (a 1 GOhm
* pull-down on each: a core without outbuf, the counter or lockdet leaves them undriven)
cclk clk_out 0 250f
rclk clk_out 0 1e9
cfdiv fdiv 0 2f
rfdiv fdiv 0 1e9
cinl inlock 0 2f
rinl inlock 0 1e9
* the kick of the loop bench's decks: the ring leaves its balanced point at once
.ic v(xpll.o0p)={vdd} v(xpll.o0n)={vdd/2}
