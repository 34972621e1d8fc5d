Start-up waveform bench of the cross-coupled pump
* Every node at 0 V and a load of iload on 10 pF, as in the start-up bench, run for a count of
* cycles. The waveform of VPP is written into the run folder for the datasheet's plots.

xdut clk clkb vpp 0 xc_pump
.param amplitude = {vdd} drive = 0
.param iload = 100n cycles = 500
.include $ROOT/bench/clocks.spice
.csparam cycles = {cycles}
cload vpp 0 10p
iload vpp 0 {iload}

.option num_threads=1
.tran {period/10} {cycles*period} uic

.control
set noaskquit
run

* Rise time to 1.5 V
meas tran t_rise when v(vpp)=1.5 rise=1
let t_rise_us = 1e6 * t_rise
echo "t_rise_us = $&t_rise_us"

* Level over the last cycle and its drift over the last 100 cycles
let t_end = cycles * period
let t_last = (cycles - 1) * period
let t_before = (cycles - 101) * period
let t_before_end = (cycles - 100) * period
meas tran vpp_end avg v(vpp) from=$&t_last to=$&t_end
meas tran vpp_before avg v(vpp) from=$&t_before to=$&t_before_end
let drift_mv = 1000 * (vpp_end - vpp_before)
echo "vpp_end = $&vpp_end"
echo "drift_mv = $&drift_mv"

* Write VPP on an even time step
linearize v(vpp)
let vpp_v = v(vpp)
set wr_singlescale
wrdata startup_wave.txt vpp_v
.endc
.end
