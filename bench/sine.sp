Sine drive bench of the cross-coupled pump
* As the load bench, with CLK and CLKB sinusoidal at the same amplitude and 1 MHz, starting at
* their extremes so that the branches start as in the load bench.

xdut clk clkb vpp 0 xc_pump
.param period = 1u
.csparam period = {period}
vclk clk 0 sin(0 {vdd/2} {1/period} 0 0 -90)
vclkb clkb 0 sin(0 {vdd/2} {1/period} 0 0 90)
cload vpp 0 10p
iload vpp 0 100n

.ic v(xdut.n1)={vstart/6} v(xdut.n2)={2*vstart/6} v(xdut.n3)={3*vstart/6}
+ v(xdut.n4)={4*vstart/6} v(xdut.n5)={5*vstart/6} v(vpp)={vstart}
+ v(xdut.xs1.a)={vstart/6-vdd} v(xdut.xs1.b)={vstart/6}
+ v(xdut.xs2.a)={2*vstart/6} v(xdut.xs2.b)={2*vstart/6-vdd}
+ v(xdut.xs3.a)={3*vstart/6-vdd} v(xdut.xs3.b)={3*vstart/6}
+ v(xdut.xs4.a)={4*vstart/6} v(xdut.xs4.b)={4*vstart/6-vdd}
+ v(xdut.xs5.a)={5*vstart/6-vdd} v(xdut.xs5.b)={5*vstart/6}
+ v(xdut.xs6.a)={vstart} v(xdut.xs6.b)={vstart-vdd}

.option num_threads=1
.tran {period/10} {100*period} uic

.control
set noaskquit
run
let t_from = 99 * period
let t_to = 100 * period
meas tran vpp_end avg v(vpp) from=$&t_from to=$&t_to
echo "vpp = $&vpp_end"
.endc
.end
