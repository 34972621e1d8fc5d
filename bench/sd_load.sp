Load bench of the Dickson pump
* A sink and 10 pF on vpp: 100 nA for 500 cycles, then 90 nA and 110 nA for 300 cycles each.
* Every node starts at 0 V and the clocks at their first levels, from the pump benches' clocks,
* so no capacitor holds more than half a swing.

xdut clk clkb vpp 0 sd_pump
.param amplitude = {vdd} drive = 0

* Drive the clocks of the pump benches, with every node starting at 0 V
.include $ROOT/bench/clocks.spice

* Step the load about 100 nA
cload vpp 0 10p
iload vpp 0 pwl(0 100n {500*period} 100n {500*period+edge} 90n {800*period} 90n
+ {800*period+edge} 110n {1100*period} 110n)

.option num_threads=1
.tran {period/10} {1100*period} uic

.control
set noaskquit
run

* Average VPP over the last cycle of each load, and 20 cycles before the first
let t_from = 499 * period
let t_to = 500 * period
meas tran vpp_100 avg v(vpp) from=$&t_from to=$&t_to
let t_from = 479 * period
let t_to = 480 * period
meas tran vpp_early avg v(vpp) from=$&t_from to=$&t_to
let t_from = 799 * period
let t_to = 800 * period
meas tran vpp_90 avg v(vpp) from=$&t_from to=$&t_to
let t_from = 1099 * period
let t_to = 1100 * period
meas tran vpp_110 avg v(vpp) from=$&t_from to=$&t_to

* Output resistance from the slope between 90 nA and 110 nA
let ro_mohm = (vpp_90 - vpp_110) / 20e-9 / 1e6
let drift_mv = 1000 * (vpp_100 - vpp_early)
echo "vpp = $&vpp_100"
echo "ro_mohm = $&ro_mohm"
echo "drift_mv = $&drift_mv"
.endc
.end
