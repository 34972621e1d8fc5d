Output sweep bench of the cross-coupled pump
* VPP is forced up a staircase of levels, each held for 60 cycles. The current delivered into the
* source is averaged over the last 10 cycles of each level. Stage outputs start on the first
* level's ladder and each branch with no charge to give.

xdut clk clkb vpp 0 xc_pump
.param amplitude = {vdd} drive = 0 start = 1 top = 0 hold = 60
.include $ROOT/bench/pump.spice
.csparam hold = {hold}
vforce vpp 0 pwl(0 0 {1*hold*period} 0 {1*hold*period+edge} 0.4 {2*hold*period} 0.4 
+ {2*hold*period+edge} 0.8 {3*hold*period} 0.8 {3*hold*period+edge} 1.2 {4*hold*period} 1.2 
+ {4*hold*period+edge} 1.5 {5*hold*period} 1.5 {5*hold*period+edge} 1.6 {6*hold*period} 1.6 
+ {6*hold*period+edge} 1.7 {7*hold*period} 1.7 {7*hold*period+edge} 1.8 {8*hold*period} 1.8 
+ {8*hold*period+edge} 2.0 {9*hold*period} 2.0 {9*hold*period+edge} 2.2 {10*hold*period} 2.2)
.csparam levels = 10

.option num_threads=1
.tran {period/10} {10*hold*period} uic

.control
set noaskquit
run
* Print the mean current of each level as a curve point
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
  let t_from = ((k + 1) * hold - 10) * period
  let t_to = (k + 1) * hold * period
  meas tran ipoint avg i(vforce) from=$&t_from to=$&t_to
  let ilevel[k] = ipoint
  let v_k = vlevel[k]
  let i_k = 1e9 * ipoint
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
