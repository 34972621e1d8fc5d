Open-circuit bench of the cross-coupled pump
* 10 pF on vpp and no load. VPP starts at vstart and stage k's output at k vstart/6. Each branch
* starts with no charge to give: the one whose clock starts high at its stage output, the other
* a full clock swing below, so that no stored charge can lift VPP.

xdut clk clkb vpp 0 xc_pump
.param amplitude = {vdd} drive = 0 start = 1 top = {vstart}
.include $ROOT/bench/pump.spice
cload vpp 0 10p

* Resolve the picoamperes that the switches carry at 200 mV and ss_cold
.option num_threads=1 abstol=1e-16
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
