Stress bench of the VPP monitor

xmonitor vpp vload 0 vpp_monitor

* Run VPP to six times the amplitude and back
*   No six-stage pump at the corner's amplitude can pass that level, loaded or not.
.param period = 1u ramp = 100000 settle = 100000 top = {6*vdd} iload = 100n
.param cycles = {2*ramp + settle}
vsupply vpp 0 pwl(0 0 {ramp*period} {top} {(ramp + settle)*period} {top} {cycles*period} 0)

* Load vload with 100 nA
vsense vload load 0
bload load 0 i = {iload}*tanh(v(load)/0.05)

* Resolve the picoamperes of the monitor at ss_cold
.option num_threads=1 gmin=1e-15 abstol=1e-15
.tran {100*period} {cycles*period} uic

.control
set noaskquit
run

* Print each device's greatest voltages
*   bench/stress.tcl writes these lines from the netlist that it simulates.
.endc
.end
