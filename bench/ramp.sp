Ramp bench of the VPP monitor

xmonitor vpp vload 0 vpp_monitor

* Ramp VPP up and down
*   Near its thresholds at ss_cold the monitor runs on picoamperes and takes tens of
*   milliseconds to switch, so each ramp takes ten million cycles of 1 us, 0.22 V/s. The step
*   is a ten-thousandth of the ramp, so that a shorter ramp keeps its resolution.
.param period = 1u ramp = 10000000 settle = 500000 top = 2.2 level = 1.6 iload = 100n
.param down_from = {ramp + settle}
.param level_at = {down_from + ramp*(top - level)/top}
.param level_to = {level_at + settle}
.param cycles = {level_to + ramp*level/top}
vsupply vpp 0 pwl(0 0 {ramp*period} {top} {down_from*period} {top}
+ {level_at*period} {level} {level_to*period} {level} {cycles*period} 0)
.csparam period = {period}
.csparam level_at = {level_at}
.csparam level_to = {level_to}

* Load vload with 100 nA
*   The load draws its current above about 0.1 V and nothing at 0 V, as a real load would.
vsense vload load 0
bload load 0 i = {iload}*tanh(v(load)/0.05)

* Resolve the picoamperes of the monitor at ss_cold
*   ngspice puts gmin across every junction, and its default of 1 pS would swamp them.
.option num_threads=1 gmin=1e-15 abstol=1e-15
.tran {ramp*period/10000} {cycles*period} uic

.control
set noaskquit
run

* Find where vload crosses half of VPP each way
*   A millivolt below half keeps the start and the end, where both are at 0 V, from counting.
let half_gap = v(vload) - v(vpp)/2 - 1m
let t_up = -1
let t_down = -1
meas tran t_up when half_gap=0 rise=1
meas tran t_down when half_gap=0 fall=1

* Count the crossings each way while VPP is above 0.5 V
*   Below 0.5 V the load's rail and half of VPP lie within millivolts of each other. A sign-off
*   run at ss_cold counted five releases where a rerun of the same deck counted one, so only
*   crossings above 0.5 V count.
let above = (half_gap gt 0) * (v(vpp) gt 0.5)
let points = length(above)
let before = above[0,points-2]
let after = above[1,points-1]
let rises = (after - before) gt 0
let falls = (before - after) gt 0
let releases = mean(rises) * length(rises)
let removals = mean(falls) * length(falls)
echo "releases = $&releases"
echo "removals = $&removals"

* Print what was found
if t_up > 0
  meas tran rise_volts find v(vpp) at=t_up
  echo "v_release = $&rise_volts"
end
if t_down > 0
  meas tran fall_volts find v(vpp) at=t_down
  echo "v_fall = $&fall_volts"
end
if t_up > 0
  if t_down > t_up
    let hysteresis = rise_volts - fall_volts
    echo "hysteresis = $&hysteresis"
  end
end

* Average the monitor's own current at 1.6 V
let own = -i(vsupply) - i(vsense)
let hold_from = (level_at + (level_to - level_at)/2) * period
let hold_to = level_to * period
meas tran own_current avg own from=$&hold_from to=$&hold_to
let iq_na = 1e9 * own_current
echo "iq_na = $&iq_na"
.endc
.end
