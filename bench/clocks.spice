* Clocks of the pump benches

* Set these with .param lines before this file is included
*   amplitude  the clock amplitude, the corner's or row's vdd
*   drive      0 for trapezoids, 1 for sines, 2 for both clocks held at 0 V
* and this one after it, where a run sets it (ngspice takes a name's last .param)
*   freq       the clock frequency in hertz, 1 MHz unless a row or run sets it
*   Every length in a bench is a count of periods, and each edge is 2% of the period.
.param freq = 1e6
.param period = {1/freq} edge = {period/50}
.csparam period = {period}

* Drive CLK and CLKB by plus and minus amplitude/2 about vss
*   A trapezoid and a sine source sit in series, and the drive gives one of them the amplitude.
*   The kit's models fail to load in a deck that holds an .if block, so none is used here.
.param trap_amp = {drive == 0 ? amplitude/2 : 0} sine_amp = {drive == 1 ? amplitude/2 : 0}
vclk clk clk_sine pulse({-trap_amp} {trap_amp} 0 {edge} {edge} {period/2-edge} {period})
vclk_sine clk_sine 0 sin(0 {sine_amp} {1/period} 0 0 -90)
vclkb clkb clkb_sine pulse({trap_amp} {-trap_amp} 0 {edge} {edge} {period/2-edge} {period})
vclkb_sine clkb_sine 0 sin(0 {sine_amp} {1/period} 0 0 90)

* Start the clock nodes at their own first levels
*   With uic a capacitor starts at the difference of its two nodes' .ic levels, and a node with
*   none counts as 0 V. Without these lines every branch would start half a swing off the level
*   that the deck's start gives it, the one on the high clock above its stage output. The nodes
*   between the two sources of each clock touch no capacitor and take no .ic: the KLU solver,
*   which the pump's benches use, refuses an .ic on a node that only voltage sources touch.
.ic v(clk)={-trap_amp-sine_amp} v(clkb)={trap_amp+sine_amp}
