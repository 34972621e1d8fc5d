Open-circuit bench of the Dickson pump
* 10 pF on vpp and no load for 20000 cycles. Every node starts at 0 V and the clocks at their
* first levels. At 200 mV the diodes carry so little that VPP still rises by a few millivolts
* per thousand cycles at the end, so the figure is a lower bound and the drift is printed with it.

xdut clk clkb vpp 0 sd_pump
.param amplitude = {vdd} drive = 0

* Drive the clocks of the pump benches, with every node starting at 0 V
.include $ROOT/bench/clocks.spice
cload vpp 0 10p

* Resolve the picoamperes that the diodes carry near the open-circuit level
.option num_threads=1 abstol=1e-16
.save v(vpp)
.tran {period/10} {20000*period} uic

.control
set noaskquit
run
let t_from = 19999 * period
let t_to = 20000 * period
meas tran vpp_end avg v(vpp) from=$&t_from to=$&t_to
let t_from = 19899 * period
let t_to = 19900 * period
meas tran vpp_early avg v(vpp) from=$&t_from to=$&t_to
let drift_mv = 1000 * (vpp_end - vpp_early)
echo "vpp = $&vpp_end"
echo "drift_mv = $&drift_mv"
.endc
.end
