Start-up bench of the cross-coupled pump
* Written by bench/decks.tcl from the six-stage pump's deck: edit those, not this file.
* Every node at 0 V and a 100 nA load on 10 pF. The rise time is the first crossing of 1.5 V.

xdut clk clkb vpp 0 xc_pump_13m56
.param amplitude = {vdd} drive = 0
.include $ROOT/bench/clocks.spice
cload vpp 0 10p
iload vpp 0 100n

* KLU solves the pump's matrix in less time than Sparse, to the same figures
.option num_threads=1 klu
.tran {period/10} {4000*period} uic

.control
set noaskquit

* Stop the run once VPP has passed 1.5 V, which only the first crossing needs
stop when v(vpp) > 1.52
run
meas tran t_rise when v(vpp)=1.5 rise=1
let t_rise_us = 1e6 * t_rise
echo "t_rise_us = $&t_rise_us"
.endc
.end
