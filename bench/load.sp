Load bench of the cross-coupled pump
* A sink of iload and 10 pF on vpp for 100 cycles. VPP starts at vstart, and every inner node
* at the level that a long run with VPP held at vstart recorded, less a margin (start.spice,
* written by bench/held.tcl, which runs this deck with iload at 100 nA unless the run sets
* another, and then takes the output resistance from two held points).

xdut clk clkb vpp 0 xc_pump
.param amplitude = {vdd} drive = 0
.include $ROOT/bench/clocks.spice

* Start from the recorded levels
.include start.spice
cload vpp 0 10p
iload vpp 0 {iload}

.option num_threads=1
.tran {period/10} {100*period} uic

.control
set noaskquit
run

* Average VPP over whole cycles: the last cycle, and 20 cycles before it
let t_from = 99 * period
let t_to = 100 * period
meas tran vpp_end avg v(vpp) from=$&t_from to=$&t_to
let t_from = 79 * period
let t_to = 80 * period
meas tran vpp_early avg v(vpp) from=$&t_from to=$&t_to
let drift_mv = 1000 * (vpp_end - vpp_early)
echo "vpp = $&vpp_end"
echo "drift_mv = $&drift_mv"
.endc
.end
