drumbeat-ring ring bench: bias, replica, ring and its four phase buffers, one start
* A template of benches/ring.py, which fills in the fields written between at-signs
* and runs it in its work folder: the models and cells, the start (an .ic kick with
* every stage fully switched, or a small current kick from the balanced point), the
* band code's sources, and the runs (one transient per band and vctrl point).
*
* bias, replica and ring as transistors, and the ring loaded as in pll_core by its four
* phase buffers (their outputs carry 15 fF each for the selector's inputs and outbuf's
* first stage; the phase buffers' own output load moves the ring by under 0.01%). The
* band code enters through kit buffers and a short wire (design review R5), vctrl from a
* source (the loop filter's node, held). Ring and replica have their own supply source,
* vddr, for their power; bias, phase buffers and code buffers are on vddb.
.include @HEADER@
.include @NETLIST@
.include @STDCELLS@

* a kit buffer and about 100 um of wire (100 Ohm, 5 fF) from a source to a ring pin
.subckt bitdrv vdrv in out
xb in 0 0 vdrv vdrv x sky130_fd_sc_hd__buf_2
rw x out 100
cw out 0 5f
.ends bitdrv

vddr vddr 0 {vdd}
vddb vddb 0 {vdd}
ven en 0 {vdd}
vctl vctrl 0 {vdd/2}
xbias vddb 0 en ib_cp ib_rep bias
* the pump's diode for ib_cp, as the charge pump has it (the bias sees its load)
xmcp ib_cp ib_cp vddb vddb sky130_fd_pr__pfet_01v8 w=8 l=1
xrep vddr 0 vctrl ib_rep vbp vbn replica
xring vddr 0 vbp vbn b0 b1 b2 b3 b4 o0p o0n o1p o1n o2p o2n o3p o3n ring
* the four phase buffers (ph(i) from o(i)p, ph(i+4) from o(i)n, as in pll_core)
xpb0 vddb 0 o0p o0n ph0 ph4 phasebuf
xpb1 vddb 0 o1p o1n ph1 ph5 phasebuf
xpb2 vddb 0 o2p o2n ph2 ph6 phasebuf
xpb3 vddb 0 o3p o3n ph3 ph7 phasebuf
cph0 ph0 0 15f
cph1 ph1 0 15f
cph2 ph2 0 15f
cph3 ph3 0 15f
cph4 ph4 0 15f
cph5 ph5 0 15f
cph6 ph6 0 15f
cph7 ph7 0 15f
* band code b4..b0 through the kit buffers
@BITS@
xdb0 vddb bs0 b0 bitdrv
xdb1 vddb bs1 b1 bitdrv
xdb2 vddb bs2 b2 bitdrv
xdb3 vddb bs3 b3 bitdrv
xdb4 vddb bs4 b4 bitdrv
* start
@START@
.options method=trap klu
.control
set num_threads=1
@CONTROL@
.endc
.end
