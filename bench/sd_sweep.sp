Output sweep bench of the Dickson pump
* VPP is forced up a staircase of levels, each held for 150 cycles. The charge delivered into
* the source is counted over the last 10 cycles of each level. Every node starts at 0 V and the
* clocks at their first levels.

xdut clk clkb vpp 0 sd_pump
.param amplitude = {vdd} drive = 0 hold = 150 counted = 10
.csparam hold = {hold}
.csparam counted = {counted}

* Drive the clocks of the pump benches, with every node starting at 0 V
.include $ROOT/bench/clocks.spice

* Force VPP up the staircase
vhold vpp 0 pwl(0 0 {1*hold*period} 0 {1*hold*period+edge} 0.05 {2*hold*period} 0.05
+ {2*hold*period+edge} 0.1 {3*hold*period} 0.1 {3*hold*period+edge} 0.15 {4*hold*period} 0.15
+ {4*hold*period+edge} 0.2 {5*hold*period} 0.2 {5*hold*period+edge} 0.25 {6*hold*period} 0.25
+ {6*hold*period+edge} 0.3 {7*hold*period} 0.3 {7*hold*period+edge} 0.4 {8*hold*period} 0.4
+ {8*hold*period+edge} 0.5 {9*hold*period} 0.5 {9*hold*period+edge} 0.6 {10*hold*period} 0.6)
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
let vlevel[1] = 0.05
let vlevel[2] = 0.1
let vlevel[3] = 0.15
let vlevel[4] = 0.2
let vlevel[5] = 0.25
let vlevel[6] = 0.3
let vlevel[7] = 0.4
let vlevel[8] = 0.5
let vlevel[9] = 0.6
let ilevel = vector(10)
let k = 0
while k < levels
  let ilevel[k] = 1e-15 * (counts[2 * k + 1] - counts[2 * k]) / (counted * period)
  let v_k = vlevel[k]
  let i_k = 1e9 * ilevel[k]
  echo "point $&v_k $&i_k"
  let k = k + 1
end

* Short-circuit current, and the output resistance between the two levels about 100 nA
*   With no level above 100 nA, the first two levels give the slope.
let isc_na = 1e9 * ilevel[0]
let lower = 0
let k = 0
while k < levels - 1
  if (ilevel[k] >= 1e-7) & (ilevel[k + 1] < 1e-7)
    let lower = k
  end
  let k = k + 1
end
let upper = lower + 1
let ro_mohm = (vlevel[upper] - vlevel[lower]) / (ilevel[lower] - ilevel[upper]) / 1e6
echo "isc_na = $&isc_na"
echo "ro_mohm = $&ro_mohm"
.endc
.end
