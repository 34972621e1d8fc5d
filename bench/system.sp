System bench of the pump and the VPP monitor

xdut clk clkb vpp 0 xc_pump
.param amplitude = {vdd} drive = 0
.include $ROOT/bench/clocks.spice
cload vpp 0 10p

* Feed the load through the monitor
xmonitor vpp vload 0 vpp_monitor
vsense vload load 0
bload load 0 i = {iload}*tanh(v(load)/0.05)
.param iload = 100n cycles = 1500 window = 200
.csparam cycles = {cycles}
.csparam window = {window}

* Resolve the picoamperes of the monitor at ss_cold
* KLU solves the pump's matrix in less time than Sparse, to the same figures
.option num_threads=1 klu gmin=1e-15 abstol=1e-15
.tran {period/10} {cycles*period} uic

.control
set noaskquit
run

* Count the crossings of vload through half of VPP each way
*   A millivolt below half keeps the start, where both are at 0 V, from counting.
let half_gap = v(vload) - v(vpp)/2 - 1m
let above = half_gap gt 0
let points = length(above)
let before = above[0,points-2]
let after = above[1,points-1]
let rises = (after - before) gt 0
let falls = (before - after) gt 0
let releases = mean(rises) * length(rises)
let removals = mean(falls) * length(falls)
echo "releases = $&releases"
echo "removals = $&removals"

* Average VPP with the load connected
let t_first = -1
meas tran t_first when half_gap=0 rise=1
let window_from = (cycles - window) * period
let window_to = cycles * period
meas tran least_gap min half_gap from=$&window_from to=$&window_to
if t_first > 0
  if least_gap > 0
    meas tran vpp_mean avg v(vpp) from=$&window_from to=$&window_to
    echo "vpp = $&vpp_mean"
    meas tran release_volts find v(vpp) at=t_first
    let release_us = 1e6 * t_first
    echo "release_us = $&release_us"
    echo "v_at_release = $&release_volts"
  end
end

* Report the drift of VPP
let half_from = (cycles - window/2) * period
meas tran first_half avg v(vpp) from=$&window_from to=$&half_from
meas tran second_half avg v(vpp) from=$&half_from to=$&window_to
let drift_mv = 1e3 * (second_half - first_half)
echo "drift_mv = $&drift_mv"
.endc
.end
