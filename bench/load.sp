Load bench of the cross-coupled pump
* A 100 nA sink and 10 pF on vpp, then load steps of +2 nA and -2 nA in the same transient.
* VPP starts at vstart and stage k's output at k vstart/6. Each branch starts with no charge to
* give: the one whose clock starts high at its stage output, the other a full clock swing below.

xdut clk clkb vpp 0 xc_pump
.param amplitude = {vdd} drive = 0 start = 1 top = {vstart}
.include $ROOT/bench/pump.spice
cload vpp 0 10p
iload vpp 0 pwl(0 100n {100*period} 100n {100*period+edge} 102n {110*period} 102n
+ {110*period+edge} 98n {120*period} 98n)

.option num_threads=1
.tran {period/10} {120*period} uic

.control
set noaskquit
run

* Average VPP over whole cycles: the last 100 nA cycle, and 20 cycles before it
let t_from = 99 * period
let t_to = 100 * period
meas tran vpp_end avg v(vpp) from=$&t_from to=$&t_to
let t_from = 79 * period
let t_to = 80 * period
meas tran vpp_early avg v(vpp) from=$&t_from to=$&t_to
let drift_mv = 1000 * (vpp_end - vpp_early)

* Slopes over four cycles at two points of the 100 nA segment and at the end of each step
let t_from = 48 * period
let t_to = 49 * period
meas tran v1a avg v(vpp) from=$&t_from to=$&t_to
let t_from = 52 * period
let t_to = 53 * period
meas tran v1b avg v(vpp) from=$&t_from to=$&t_to
let t_from = 94 * period
let t_to = 95 * period
meas tran v2a avg v(vpp) from=$&t_from to=$&t_to
let t_from = 98 * period
let t_to = 99 * period
meas tran v2b avg v(vpp) from=$&t_from to=$&t_to
let t_from = 104 * period
let t_to = 105 * period
meas tran vba avg v(vpp) from=$&t_from to=$&t_to
let t_from = 108 * period
let t_to = 109 * period
meas tran vbb avg v(vpp) from=$&t_from to=$&t_to
let t_from = 114 * period
let t_to = 115 * period
meas tran vca avg v(vpp) from=$&t_from to=$&t_to
let t_from = 118 * period
let t_to = 119 * period
meas tran vcb avg v(vpp) from=$&t_from to=$&t_to
let s1 = (v1b - v1a) / (4 * period)
let s2 = (v2b - v2a) / (4 * period)
let sb = (vbb - vba) / (4 * period)
let sc = (vcb - vca) / (4 * period)
let vm1 = (v1a + v1b) / 2
let vm2 = (v2a + v2b) / 2
let vmb = (vba + vbb) / 2
let vmc = (vca + vcb) / 2

* Solve C dV/dt = Ipump(V) - Iload with Ipump falling by 1/Ro per volt
let c_inv_ro = (s1 - s2) / (vm2 - vm1)
let c_inv = -(sb - sc + c_inv_ro * (vmb - vmc)) / 4e-9
let ro_mohm = c_inv / c_inv_ro / 1e6
let ceff_pf = 1e12 / c_inv

echo "vpp = $&vpp_end"
echo "ro_mohm = $&ro_mohm"
echo "drift_mv = $&drift_mv"
echo "ceff_pf = $&ceff_pf"
.endc
.end
