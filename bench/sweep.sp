Output sweep bench of the cross-coupled pump
* VPP is forced up a staircase of levels, each held for 60 cycles. The charge delivered into the
* source is counted over the last 10 cycles of each level. Stage outputs start on the first
* level's ladder and each branch with no charge to give.

xdut clk clkb vpp 0 xc_pump
.param amplitude = {vdd} drive = 0 top = 0 hold = 60 counted = 10
.include $ROOT/bench/clocks.spice
.include $ROOT/bench/ladder_xc_pump.spice
.csparam hold = {hold}
.csparam counted = {counted}
vhold vpp 0 pwl(0 0 {1*hold*period} 0 {1*hold*period+edge} 0.4 {2*hold*period} 0.4
+ {2*hold*period+edge} 0.8 {3*hold*period} 0.8 {3*hold*period+edge} 1.2 {4*hold*period} 1.2
+ {4*hold*period+edge} 1.5 {5*hold*period} 1.5 {5*hold*period+edge} 1.6 {6*hold*period} 1.6
+ {6*hold*period+edge} 1.7 {7*hold*period} 1.7 {7*hold*period+edge} 1.8 {8*hold*period} 1.8
+ {8*hold*period+edge} 2.0 {9*hold*period} 2.0 {9*hold*period+edge} 2.2 {10*hold*period} 2.2)
.csparam levels = 10

.option num_threads=1
.tran {period/10} {(10*hold + 0.5)*period} uic

.control
set noaskquit
set numdgt = 12
run

* Count over the last cycles of each level
let count_ends = vector(2 * levels)
let k = 0
while k < levels
  let count_ends[2 * k] = ((k + 1) * hold - counted) * period
  let count_ends[2 * k + 1] = (k + 1) * hold * period
  let k = k + 1
end
.endc

.include $ROOT/bench/count.spice

.control

* Print the delivered current of each level as a curve point
let vlevel = vector(10)
let vlevel[0] = 0
let vlevel[1] = 0.4
let vlevel[2] = 0.8
let vlevel[3] = 1.2
let vlevel[4] = 1.5
let vlevel[5] = 1.6
let vlevel[6] = 1.7
let vlevel[7] = 1.8
let vlevel[8] = 2.0
let vlevel[9] = 2.2
let ilevel = vector(10)
let k = 0
while k < levels
  let ilevel[k] = 1e-15 * (counts[2 * k + 1] - counts[2 * k]) / (counted * period)
  let v_k = vlevel[k]
  let i_k = 1e9 * ilevel[k]
  echo "point $&v_k $&i_k"
  let k = k + 1
end

* Short-circuit current, output resistance about 1.6 V and 2.1 V, and the linear intercept
*   The intercept is Ro times Isc, the reference's open-circuit voltage. The curve is not
*   straight, so it is not the level at which the pump delivers nothing.
let isc_na = 1e9 * ilevel[0]
let ro_mohm = (1.7 - 1.5) / (ilevel[4] - ilevel[6]) / 1e6
let ro_top_mohm = (2.2 - 2.0) / (ilevel[8] - ilevel[9]) / 1e6
let voc_intercept = ro_mohm * 1e6 * ilevel[0]
echo "isc_na = $&isc_na"
echo "ro_mohm = $&ro_mohm"
echo "voc_intercept = $&voc_intercept"
echo "ro_top_mohm = $&ro_top_mohm"
.endc
.end
