Output sweep bench of the Dickson pump
* VPP is forced up a staircase of levels, each held for 150 cycles. The current delivered into
* the source is averaged over the last 10 cycles of each level. Every node starts at 0 V and the
* clocks at their first levels.

xdut clk clkb vpp 0 sd_pump
.param amplitude = {vdd} drive = 0 hold = 150
.csparam hold = {hold}

* Drive the clocks of the pump benches, with every node starting at 0 V
.include $ROOT/bench/clocks.spice

* Force VPP up the staircase
vforce vpp 0 pwl(0 0 {1*hold*period} 0 {1*hold*period+edge} 0.05 {2*hold*period} 0.05
+ {2*hold*period+edge} 0.1 {3*hold*period} 0.1 {3*hold*period+edge} 0.15 {4*hold*period} 0.15
+ {4*hold*period+edge} 0.2 {5*hold*period} 0.2 {5*hold*period+edge} 0.25 {6*hold*period} 0.25
+ {6*hold*period+edge} 0.3 {7*hold*period} 0.3 {7*hold*period+edge} 0.4 {8*hold*period} 0.4
+ {8*hold*period+edge} 0.5 {9*hold*period} 0.5 {9*hold*period+edge} 0.6 {10*hold*period} 0.6)
.csparam levels = 10

.option num_threads=1
.tran {period/10} {10*hold*period} uic

.control
set noaskquit
run

* Print the mean current of each level as a curve point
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
  let t_from = ((k + 1) * hold - 10) * period
  let t_to = (k + 1) * hold * period
  meas tran ipoint avg i(vforce) from=$&t_from to=$&t_to
  let ilevel[k] = ipoint
  let v_k = vlevel[k]
  let i_k = 1e9 * ipoint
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
