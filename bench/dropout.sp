Dropout bench of the pump and the VPP monitor

xdut clk_gated clkb_gated vpp 0 xc_pump
cload vpp 0 10p

* Drive the clocks of the pump benches, and stop them for a stated count of cycles
*   A gate between the clock include's CLK and CLKB and the pump holds both at 0 V from the
*   end of the start-up until the restart.
.param amplitude = {vdd} drive = 0
.include $ROOT/bench/clocks.spice
.param startup = 1500 stopped = 300 after = 1500 iload = 100n
.param t_stop = {startup*period} t_restart = {stopped*period + t_stop}
.param cycles = {stopped + startup + after}
.csparam t_stop = {t_stop}
.csparam t_restart = {t_restart}
.csparam cycles = {cycles}
vrun run 0 pwl(0 1 {t_stop} 1 {t_stop + edge} 0 {t_restart} 0 {t_restart + edge} 1)
bclk clk_gated 0 v = v(clk) * v(run)
bclkb clkb_gated 0 v = v(clkb) * v(run)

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
*   A release counts when vload crosses half of VPP upward at a time point after the restart.
*   VPP rises until the release, so its greatest value before the crossing is the release
*   point, which the load's first charge cannot pull down.
let points = length(half_gap)
let above = half_gap gt 0
let before = above[0,points-2]
let after_points = above[1,points-1]
let late = time[1,points-1] ge t_restart
let rises = ((after_points - before) gt 0) * late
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
