Dropout bench of the pump and the VPP monitor

xdut clk clkb vpp 0 xc_pump
cload vpp 0 10p

* Drive the clocks, and stop them for a stated count of cycles
*   The trapezoids of the pump benches pass through a gate that holds both clocks at 0 V from
*   the end of the start-up until the restart.
.param amplitude = {vdd} freq = 1e6
.param period = {1/freq} edge = {period/50}
.param startup = 1500 stopped = 300 after = 1500 iload = 100n
.param t_stop = {startup*period} t_restart = {stopped*period + t_stop}
.param cycles = {stopped + startup + after}
.csparam period = {period}
.csparam t_stop = {t_stop}
.csparam t_restart = {t_restart}
.csparam cycles = {cycles}
vclk_free clk_free 0 pulse({-amplitude/2} {amplitude/2} 0 {edge} {edge} {period/2-edge} {period})
vclkb_free clkb_free 0 pulse({amplitude/2} {-amplitude/2} 0 {edge} {edge} {period/2-edge} {period})
vrun run 0 pwl(0 1 {t_stop} 1 {t_stop + edge} 0 {t_restart} 0 {t_restart + edge} 1)
bclk clk 0 v = v(clk_free) * v(run)
bclkb clkb 0 v = v(clkb_free) * v(run)

* Feed the load through the monitor
xmonitor vpp vload 0 vpp_monitor
vsense vload load 0
bload load 0 i = {iload}*tanh(v(load)/0.05)

* Resolve the picoamperes of the monitor at cold
.option num_threads=1 gmin=1e-15 abstol=1e-15
.tran {period/10} {cycles*period} uic

.control
set noaskquit
run

* Find the take-off in the dropout and the releases after the restart
*   A millivolt below half keeps the start, where both are at 0 V, from counting.
let half_gap = v(vload) - v(vpp)/2 - 1m
meas tran vpp_at_stop find v(vpp) at=t_stop
echo "vpp_at_stop = $&vpp_at_stop"
let t_off = -1
meas tran t_off when half_gap=0 fall=1 from=t_stop
if t_off > 0
  meas tran v_off find v(vpp) at=t_off
  let off_us = 1e6 * (t_off - t_stop)
  echo "v_off = $&v_off"
  echo "off_us = $&off_us"
end
meas tran least_vpp min v(vpp) from=t_stop to=t_restart
echo "least_vpp = $&least_vpp"

* Count the releases after the restart, and read VPP at the first
*   VPP rises until the release, so its greatest value before the crossing is the release
*   point, which the load's first charge cannot pull down.
let points = length(half_gap)
let restart_index = 0
let index = 0
let times = time
while index < points
  if times[index] < t_restart
    let restart_index = index
  end
  let index = index + 1
end
let above = half_gap gt 0
let before = above[restart_index,points-2]
let after_points = above[restart_index+1,points-1]
let rises = (after_points - before) gt 0
let releases_after = mean(rises) * length(rises)
echo "releases_after = $&releases_after"
let t_back = -1
meas tran t_back when half_gap=0 rise=1 from=t_restart
if t_back > 0
  meas tran v_back max v(vpp) from=t_restart to=t_back
  let back_us = 1e6 * (t_back - t_restart)
  echo "v_back = $&v_back"
  echo "back_us = $&back_us"
end
meas tran vpp_end avg v(vpp) from={(cycles - 100)*period} to={cycles*period}
echo "vpp_end = $&vpp_end"
.endc
.end
