Sine drive bench of the cross-coupled pump
* As the load bench, with CLK and CLKB sinusoidal at the same amplitude and 1 MHz, starting at
* their extremes, and the inner nodes at the levels recorded under the same drive.

xdut clk clkb vpp 0 xc_pump
.param amplitude = {vdd} drive = 1
.include $ROOT/bench/clocks.spice

* Start from the recorded levels
.include start.spice
cload vpp 0 10p
iload vpp 0 {iload}

* KLU solves the pump's matrix in less time than Sparse, to the same figures
.option num_threads=1 klu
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
