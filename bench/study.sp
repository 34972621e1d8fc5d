Held-level bench of the reference conditions
* VPP is held at vhold by a source. Every inner node starts from the ladder of pump.spice for
* that level, so no branch holds charge to give. The current into the source is averaged over
* the last window cycles of the run and over the window before it.

xdut clk clkb vpp 0 xc_pump
.param amplitude = {vdd} drive = 0 start = 1 top = {vhold} cycles = 400 window = 100
.include $ROOT/bench/pump.spice
vheld vpp 0 {vhold}

* Count the held current's charge on a capacitor of 1 fF
*   The capacitor takes each step by the same integration rule as the pump's own charges, so
*   its charge over whole cycles is exact. An average of i(vheld) by meas is not: the first step
*   after each clock edge is a backward Euler step, and its mismatch with the trapezoidal sum
*   of meas leaves an error of some picoamperes at 50 mV.
fcount 0 count vheld 1
ccount count 0 1f
.ic v(count)=0

* Put a time point at the start of every cycle, for the sine drive too
vmark mark 0 pulse(0 1 0 {period/2} {period/2} 0 {period})
rmark mark 0 1meg

.csparam cycles = {cycles}
.csparam window = {window}

* Resolve the picoamperes of 50 mV at the cold corners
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
