Quick dropout of the VPP monitor on a pump model (schematic study of the fast monitor)

xmonitor vpp vload 0 vpp_monitor
cload vpp 0 10p

* VPP is held at v0 by a stiff source until the stop, falls under the load and the monitor
*   while stopped, and is then driven by a pump model: a current that falls to zero at voc
.param v0 = 1.65 voc = 2.2 ipump = 150n vs = 0.3 iload = 100n
.param t_stop = 50u t_stopped = 300u t_after = 300u
.param t_restart = {t_stop + t_stopped} t_end = {t_restart + t_after}
.csparam t_stop = {t_stop}
.csparam t_restart = {t_restart}
.csparam t_end = {t_end}
vforce force 0 {v0}
vheld held 0 pwl(0 1 {t_stop} 1 {t_stop + 10n} 0)
vrun run 0 pwl(0 0 {t_restart} 0 {t_restart + 10n} 1)
bhold 0 vpp i = v(held) * (v(force) - v(vpp)) * 1e-4
bpump 0 vpp i = v(run) * {ipump} * tanh(({voc} - v(vpp)) / {vs})

vsense vload load 0
bload load 0 i = {iload}*tanh(v(load)/0.05)

.option num_threads=1 gmin=1e-15 abstol=1e-15
.tran 10n {t_end}

.control
set noaskquit
run
let half_gap = v(vload) - v(vpp)/2 - 1m
meas tran vpp_at_stop find v(vpp) at=t_stop
echo "vpp_at_stop = $&vpp_at_stop"
meas tran gap_at_stop find half_gap at=t_stop
echo "gap_at_stop = $&gap_at_stop"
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
let t_last = t_end - 1e-6
meas tran vpp_end find v(vpp) at=$&t_last
echo "vpp_end = $&vpp_end"
.endc
.end
