Held-level bench of the Dickson pump
* VPP is held at vhold by a source. Every inner node starts from the ladder in which all seven
* diodes carry the same forward drop, (6 amplitude - vhold)/7, the periodic state of a chain of
* equal diodes. The current into the source is averaged over the last window cycles of the run
* and over the window before it.

xdut clk clkb vpp 0 sd_pump
.param amplitude = {vdd} drive = 0 cycles = 400 window = 100

* Drive the clocks of the pump benches
.include $ROOT/bench/clocks.spice
vheld vpp 0 {vhold}

* Start node k at its low level (k-1) amplitude - k drop, or a swing above it on a high clock
*   The nodes on CLK start low and those on CLKB start high, as the clocks do.
.param drop = {(6*amplitude - vhold)/7}
.ic v(vpp)={vhold} v(xdut.n1)={-drop} v(xdut.n2)={2*amplitude - 2*drop}
+ v(xdut.n3)={2*amplitude - 3*drop} v(xdut.n4)={4*amplitude - 4*drop}
+ v(xdut.n5)={4*amplitude - 5*drop} v(xdut.n6)={6*amplitude - 6*drop}

* Count the held current's charge on a capacitor of 1 fF
*   The capacitor is integrated by the same rule as the pump's own charges, so its charge over
*   whole cycles is exact where an average of i(vheld) by meas is not.
fcount 0 count vheld 1
ccount count 0 1f
.ic v(count)=0

.csparam cycles = {cycles}
.csparam window = {window}

* Resolve the picoamperes of 50 mV at the cold corner
.option num_threads=1 abstol=1e-16

* Run half a cycle past the last window, so that its end lies between two time points
.tran {period/10} {(cycles + 0.5)*period} uic

.control
set noaskquit
set numdgt = 12
run

* Read the count at the ends of the last two windows
*   meas keeps seven digits only, so the count is read from the vectors, between the two time
*   points around each end.
let ends = vector(3)
let ends[0] = (cycles - 2 * window) * period
let ends[1] = (cycles - window) * period
let ends[2] = cycles * period
let counts = vector(3)
let j = 0
while j < 3
  let t_at = ends[j]
  let n = floor(length(time) * mean(time lt t_at) + 0.5)
  let k = n - 1
  let counts[j] = v(count)[k] + (v(count)[n] - v(count)[k]) * (t_at - time[k]) / (time[n] - time[k])
  let j = j + 1
end

* Average the delivered current over each window
let i_prior = 1e-15 * (counts[1] - counts[0]) / (window * period)
let i_last = 1e-15 * (counts[2] - counts[1]) / (window * period)
print i_last
print i_prior
.endc
.end
