Load bench of the cross-coupled pump
* A sink of iload and 10 pF on vpp for 100 cycles. VPP starts at vstart, and every inner node
* at the level that a long run with VPP held at vstart recorded, less a margin (start.spice,
* written by bench/held.tcl, which runs this deck with iload at 100 nA unless the run sets
* another, and then takes the output resistance from two held points).

xdut clk clkb vpp 0 xc_pump
.param amplitude = {vdd} drive = 0
.include $ROOT/bench/clocks.spice

* Start from the recorded levels
.include start.spice
cload vpp 0 10p
iload vpp 0 {iload}

* Count the charge that each clock gives out, which a driver draws from its supply
*   Each count is a capacitor of 1 fF fed by that current, so it takes every step by the same
*   integration rule as the pump's own capacitors (bench/count.spice gives the reason).
bclk_count 0 clk_count i = {max(-i(vclk), 0)}
cclk_count clk_count 0 1f
bclkb_count 0 clkb_count i = {max(-i(vclkb), 0)}
cclkb_count clkb_count 0 1f
.ic v(clk_count)=0 v(clkb_count)=0
.csparam amplitude = {amplitude}

* KLU solves the pump's matrix in less time than Sparse, to the same figures
.option num_threads=1 klu
.tran {period/10} {100*period} uic

.control
set noaskquit
run

* Average VPP over whole cycles: the last cycle, and 20 cycles before it
let t_from = 99 * period
let t_to = 100 * period
meas tran vpp_end avg v(vpp) from=$&t_from to=$&t_to
let t_from = 79 * period
let t_to = 80 * period
meas tran vpp_early avg v(vpp) from=$&t_from to=$&t_to
let drift_mv = 1000 * (vpp_end - vpp_early)
echo "vpp = $&vpp_end"
echo "drift_mv = $&drift_mv"

* Read the drive over 20 cycles at the end: the charge that each clock gives out per cycle, and
*   that charge times the swing times the frequency, summed over both clocks
*   The window starts and ends a quarter of a period after a cycle's start, away from every edge.
let t_from = 79.25 * period
let t_to = 99.25 * period
meas tran clk_from find v(clk_count) at=$&t_from
meas tran clk_to find v(clk_count) at=$&t_to
meas tran clkb_from find v(clkb_count) at=$&t_from
meas tran clkb_to find v(clkb_count) at=$&t_to
let q_clk = 1e-15 * (clk_to - clk_from)
let q_clkb = 1e-15 * (clkb_to - clkb_from)
let q_clk_pc = 1e12 * q_clk / 20
let q_clkb_pc = 1e12 * q_clkb / 20
let p_drive_nw = 1e9 * (q_clk + q_clkb) / 20 * amplitude / period
echo "q_clk_pc = $&q_clk_pc"
echo "q_clkb_pc = $&q_clkb_pc"
echo "p_drive_nw = $&p_drive_nw"
.endc
.end
