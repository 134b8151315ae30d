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
* The run ends a little after MUX0 completes a burst of seven moves that starts late enough
* for the static record (benches/phases.py, EARLY_PERIODS): after reset that is the first
* burst, ph0 -> ... -> ph7 (its last move to Gray code a2 a1 a0 = 100), unless the divider's
* first count ended early (MUX0 reaches ph7 before @TEARLY@ s); then the next burst,
* ph7 -> ph0 -> ... -> ph6 (a2 a1 a0 = 101), about N + 7/8 periods later. The run ends @TAIL@ s
* after the burst's last move, when that phase's first used rising and falling edges have
* come. TSTOP leaves room for a first count that ends a whole count late; the step limit
* (stop after) bounds the run in every case.
.control
set num_threads=1
set filetype=binary
stop after @STEPS@
stop when v(xpll.xsel.a2) > @VH@ when v(xpll.xsel.a1) < @VH@ when v(xpll.xsel.a0) < @VH@ when time > @TARM@
tran @TMAX@ @TSTOP@ 0 @TMAX@
let tnow = time[length(time) - 1]
if tnow < @TEARLY@
  let tarm = tnow + @TWO@
  delete all
  stop after @STEPS@
  stop when v(xpll.xsel.a2) > @VH@ when v(xpll.xsel.a1) < @VH@ when v(xpll.xsel.a0) > @VH@ when time > $&tarm
  resume
  let tnow = time[length(time) - 1]
end
if tnow < @TSTOP@ * 0.999
  let tend = tnow + @TAIL@
  delete all
  stop after @STEPS@
  stop when time > $&tend
  resume
end
write @RAW@ @SAVE@
.endc
.end
