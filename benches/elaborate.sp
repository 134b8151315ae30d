* elaborate: pll_core with every leaf block as transistors, loaded with the kit's models
* Used by `make build`: the netlist must bind every device and port; nothing is simulated
* beyond one operating point with the loop held in reset and the bias off.
.include header.spice
.include cells.spice
vdd vdd 0 {vdd}
vref ref 0 0
vlo lo 0 0
x1 vdd 0 ref lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ clk_out fdiv inlock vctrl pll_core
.control
op
print i(vdd)
quit
.endc
.end
