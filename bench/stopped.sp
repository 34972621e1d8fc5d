Stopped-clock bench of the cross-coupled pump
* VPP is held at 1.6 V and the pump runs for 40 cycles. CLKB then stops at 0 V in the middle of a
* CLK-high half cycle, which starts every stage latching with a above b, and CLK stops at 0 V
* 4 cycles later. The reverse current is averaged once the latches have settled.

.param vhold = 1.6
xdut clk clkb vpp 0 xc_pump
.param period = 1u edge = 20n stop = {40.25*period} hold = {44.25*period}
.csparam period = {period}
vraw raw 0 pulse({-vdd/2} {vdd/2} 0 {edge} {edge} {period/2-edge} {period})
vrawb rawb 0 pulse({vdd/2} {-vdd/2} 0 {edge} {edge} {period/2-edge} {period})
bclk clk 0 v = time < {stop} ? v(raw) : (time < {hold} ? {vdd/2} : 0)
bclkb clkb 0 v = time < {stop} ? v(rawb) : 0
vhold vpp 0 {vhold}

.ic v(xdut.n1)={vhold/6} v(xdut.n2)={2*vhold/6} v(xdut.n3)={3*vhold/6}
+ v(xdut.n4)={4*vhold/6} v(xdut.n5)={5*vhold/6}
+ v(xdut.xs1.a)={vhold/6-vdd} v(xdut.xs1.b)={vhold/6}
+ v(xdut.xs2.a)={2*vhold/6} v(xdut.xs2.b)={2*vhold/6-vdd}
+ v(xdut.xs3.a)={3*vhold/6-vdd} v(xdut.xs3.b)={3*vhold/6}
+ v(xdut.xs4.a)={4*vhold/6} v(xdut.xs4.b)={4*vhold/6-vdd}
+ v(xdut.xs5.a)={5*vhold/6-vdd} v(xdut.xs5.b)={5*vhold/6}
+ v(xdut.xs6.a)={vhold} v(xdut.xs6.b)={vhold-vdd}

.option num_threads=1 abstol=1e-16
.tran {period/10} {80*period} uic

.control
set noaskquit
run
* Reverse current drawn from VPP over the last 20 cycles, and the last stage's latch
let t_from = 60 * period
let t_to = 80 * period
meas tran ihold avg i(vhold) from=$&t_from to=$&t_to
let t_at = 79.9 * period
meas tran a6 find v(xdut.xs6.a) at=$&t_at
let t_at = 79.9 * period
meas tran b6 find v(xdut.xs6.b) at=$&t_at
let ileak_na = -1e9 * ihold
let latch_mv = 1000 * (a6 - b6)
echo "ileak_na = $&ileak_na"
echo "latch_mv = $&latch_mv"
.endc
.end
