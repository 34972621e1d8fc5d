Open-circuit bench of the cross-coupled pump
* 10 pF on vpp and no load. VPP starts at vstart and stage k's output at k vstart/6. Each branch
* starts with no charge to give: the one whose clock starts high at its stage output, the other
* a full clock swing below, so that no stored charge can lift VPP.

xdut clk clkb vpp 0 xc_pump
.param period = 1u edge = 20n
.csparam period = {period}
vclk clk 0 pulse({-vdd/2} {vdd/2} 0 {edge} {edge} {period/2-edge} {period})
vclkb clkb 0 pulse({vdd/2} {-vdd/2} 0 {edge} {edge} {period/2-edge} {period})
cload vpp 0 10p

.ic v(xdut.n1)={vstart/6} v(xdut.n2)={2*vstart/6} v(xdut.n3)={3*vstart/6}
+ v(xdut.n4)={4*vstart/6} v(xdut.n5)={5*vstart/6} v(vpp)={vstart}
+ v(xdut.xs1.a)={vstart/6-vdd} v(xdut.xs1.b)={vstart/6}
+ v(xdut.xs2.a)={2*vstart/6} v(xdut.xs2.b)={2*vstart/6-vdd}
+ v(xdut.xs3.a)={3*vstart/6-vdd} v(xdut.xs3.b)={3*vstart/6}
+ v(xdut.xs4.a)={4*vstart/6} v(xdut.xs4.b)={4*vstart/6-vdd}
+ v(xdut.xs5.a)={5*vstart/6-vdd} v(xdut.xs5.b)={5*vstart/6}
+ v(xdut.xs6.a)={vstart} v(xdut.xs6.b)={vstart-vdd}

* Resolve the picoamperes that the switches carry at 200 mV and ss_cold
.option num_threads=1 abstol=1e-16
.tran {period/10} {100*period} uic

.control
set noaskquit
run
let t_from = 99 * period
let t_to = 100 * period
meas tran vpp_end avg v(vpp) from=$&t_from to=$&t_to
let t_from = 79 * period
let t_to = 80 * period
meas tran vpp_early avg v(vpp) from=$&t_from to=$&t_to
let drift_mv = 1000 * (vpp_end - vpp_early)
echo "vpp = $&vpp_end"
echo "drift_mv = $&drift_mv"
.endc
.end
