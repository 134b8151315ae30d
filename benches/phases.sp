drumbeat-ring phases bench: pll_core open loop at 800 or 400 MHz, the eight phases at the selector
* Run by benches/phases.py, which fills the fields in at-signs (band and vctrl found by its step 1,
* the run's length and time step, the raw file's name) and runs it in its work folder, once for
* each ring frequency (two processes side by side).
*
* pll_core (the script's phases_core: every block that touches a phase, the ring or the
* divider, as transistors from signoff's cell netlist; pfd, cp, lpf, preset and lockdet
* left out, or kept with --whole), loop open: ref held low, cp_en and preset_en low,
* vctrl forced at the value that puts the ring at the run's frequency in the chosen band (step 1).
* The divider runs as in use at N + k/8 = 8 + 7/8: after reset the counter reaches tc,
* the sequencer loads k = 7 and MUX0 steps ph0 -> ph1 -> ... -> ph7 in seven
* consecutive clk_sw periods. Each phase is loaded as in pll_core: the selector's MUX0
* tree and flat MUX1 inputs, outbuf on ph0 (clk_out into the clock tree's 250 fF) and
* outbuf_load on ph1..ph7 (design review R4).
* The frame (drivers, supplies, vctrl, reset, pll_core's instance and its output loads)
* is benches/phases_frame.sp, shared with step 1's deck.
.include @HEADER@
.include @NETLIST@
.include @CORE@
.include @STDCELLS@
.include @FRAME@
.options method=trap klu
.save @SAVE@
.control
set num_threads=1
set filetype=binary
stop after @STEPS@
tran @TMAX@ @TSTOP@ 0 @TMAX@
write @RAW@ @SAVE@
.endc
.end
