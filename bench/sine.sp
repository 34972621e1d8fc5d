Sine drive bench of the cross-coupled pump
* As the load bench, with CLK and CLKB sinusoidal at the same amplitude and 1 MHz, starting at
* their extremes so that the branches start as in the load bench.

xdut clk clkb vpp 0 xc_pump
.param amplitude = {vdd} drive = 1 start = 1 top = {vstart}
.include $ROOT/bench/pump.spice
cload vpp 0 10p
iload vpp 0 100n

.option num_threads=1
.tran {period/10} {100*period} uic

.control
set noaskquit
run
let t_from = 99 * period
let t_to = 100 * period
meas tran vpp_end avg v(vpp) from=$&t_from to=$&t_to
echo "vpp = $&vpp_end"
.endc
.end
