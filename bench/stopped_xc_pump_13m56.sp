Stopped-clock bench of the cross-coupled pump
* Written by bench/decks.tcl from the six-stage pump's deck: edit those, not this file.
* Both clocks held at 0 V and VPP held at 1.6 V. Each stage is then a latch, with one branch at
* its stage output and the other at its input, and the reverse current is read from the DC
* solution of that latched state.

.param vhold = 1.6
xdut clk clkb vpp 0 xc_pump_13m56
.param amplitude = {vdd} drive = 2
.include $ROOT/bench/clocks.spice
vhold vpp 0 {vhold}

* Steer the DC solution to the latched state
*   Unsteered, it lands on the metastable point a = b, where all four switches of a stage conduct
*   and the leakage reads 5 times too high at tt and 44 times at ss_cold; so does a guess with a
*   and b only 40 mV apart. The solution ignores the .ic lines of the include. A transient hold
*   reaches the same state, but at ss_cold only some 5000 cycles after the clocks stop.
.nodeset v(xdut.n1)={vhold/6} v(xdut.n2)={2*vhold/6} v(xdut.n3)={3*vhold/6}
+ v(xdut.n4)={4*vhold/6} v(xdut.n5)={5*vhold/6}
+ v(xdut.xs1.a)=0 v(xdut.xs1.b)={vhold/6}
+ v(xdut.xs2.a)={2*vhold/6} v(xdut.xs2.b)={vhold/6}
+ v(xdut.xs3.a)={2*vhold/6} v(xdut.xs3.b)={3*vhold/6}
+ v(xdut.xs4.a)={4*vhold/6} v(xdut.xs4.b)={3*vhold/6}
+ v(xdut.xs5.a)={4*vhold/6} v(xdut.xs5.b)={5*vhold/6}
+ v(xdut.xs6.a)={vhold} v(xdut.xs6.b)={5*vhold/6}

* Resolve the picoamperes that the latches leak at ss_cold
*   The default gmin of 1e-12 S across every drain junction would add 2.7 pA there, nearly as
*   much as the switches leak.
* KLU solves the pump's matrix in less time than Sparse, to the same figures
.option num_threads=1 klu abstol=1e-16 gmin=1e-15

.control
set noaskquit
op

* Reverse current drawn from VPP, and the latch of stage 6
let ileak_na = -1e9 * i(vhold)
let latch_mv = 1000 * (v(xdut.xs6.a) - v(xdut.xs6.b))

* Find the least latch of the six stages
let latches = vector(6)
let latches[0] = v(xdut.xs1.a) - v(xdut.xs1.b)
let latches[1] = v(xdut.xs2.a) - v(xdut.xs2.b)
let latches[2] = v(xdut.xs3.a) - v(xdut.xs3.b)
let latches[3] = v(xdut.xs4.a) - v(xdut.xs4.b)
let latches[4] = v(xdut.xs5.a) - v(xdut.xs5.b)
let latches[5] = v(xdut.xs6.a) - v(xdut.xs6.b)
let least_latch_mv = 1000 * vecmin(abs(latches))

* Print the leakage only when every stage has latched
*   A stage within 50 mV of a = b means the solution missed the latched state, and its figure
*   is then left out so that the row fails.
echo "latch_mv = $&latch_mv"
echo "least_latch_mv = $&least_latch_mv"
if least_latch_mv > 50
  echo "ileak_na = $&ileak_na"
else
  echo "stopped.sp: a stage has not latched, least latch $&least_latch_mv mV"
end
.endc
.end
