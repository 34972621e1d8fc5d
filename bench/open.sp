Open-circuit bench of the cross-coupled pump
* 10 pF on vpp and no load for 100 cycles. VPP starts at vstart, and every inner node at the
* level that a long run with VPP held at vstart recorded, less a margin (start.spice, written
* by bench/held.tcl, which runs this deck).

xdut clk clkb vpp 0 xc_pump
.param amplitude = {vdd} drive = 0
.include $ROOT/bench/clocks.spice

* Start from the recorded levels
.include start.spice
cload vpp 0 10p

* Resolve the picoamperes that the switches carry at 200 mV and ss_cold
* KLU solves the pump's matrix in less time than Sparse, to the same figures
.option num_threads=1 klu abstol=1e-16
.tran {period/10} {100*period} uic

.control
set noaskquit
run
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
