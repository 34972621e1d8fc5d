Held-output bench of the pumps
* VPP is held at vstart by a source. Every inner node starts from the level that a long run
* recorded, less a margin, so that no node holds charge to give (start.spice, written by
* bench/held.tcl). The charge delivered into the source is counted over the last window cycles
* of the run, and every inner node is printed at the start and the end of that window.
* bench/held.tcl puts the pump of the netlist it runs in place of xc_pump below, and that pump's
* inner nodes in the foreach line.

xdut clk clkb vpp 0 xc_pump
.param amplitude = {vdd}
.include $ROOT/bench/clocks.spice

* Start VPP and every inner node from the recorded levels
.include start.spice

vhold vpp 0 {vstart}
.csparam cycles = {cycles}
.csparam window = {window}

* Count the held current's charge on a capacitor of 1 fF
*   The capacitor takes each step by the same integration rule as the pump's own charges, so
*   its charge over whole cycles is exact. An average of i(vhold) by meas is not: the first step
*   after each clock edge is a backward Euler step, and its mismatch with the trapezoidal sum
*   of meas read about 90 pA high at 200 mV and ss_cold.
fcount 0 count vhold 1
ccount count 0 1f
.ic v(count)=0

* Put a time point at the start of every cycle, for the sine drive too
vmark mark 0 pulse(0 1 0 {period/2} {period/2} 0 {period})
rmark mark 0 1meg

* Resolve the picoamperes that the switches carry at 200 mV and ss_cold
.option num_threads=1 abstol=1e-16
.tran {period/10} {(cycles + 0.5)*period} uic

.control
set noaskquit
set numdgt = 12
run

* Read the count at both ends of the window
*   meas keeps seven digits only, so the count is read from the vectors, between the two time
*   points around each end.
let t_from = (cycles - window) * period
let t_to = cycles * period
let ends = vector(2)
let ends[0] = t_from
let ends[1] = t_to
let counts = vector(2)
let j = 0
while j < 2
  let t_at = ends[j]
  let n = floor(length(time) * mean(time lt t_at) + 0.5)
  let k = n - 1
  let counts[j] = v(count)[k] + (v(count)[n] - v(count)[k]) * (t_at - time[k]) / (time[n] - time[k])
  let j = j + 1
end

* Average the delivered current over whole cycles of the window
let delivered = 1e-15 * (counts[1] - counts[0]) / (t_to - t_from)
print delivered

* Print every inner node at both ends of the window
foreach node xdut.n1 xdut.n2 xdut.n3 xdut.n4 xdut.n5 xdut.xs1.a xdut.xs1.b xdut.xs2.a xdut.xs2.b xdut.xs3.a xdut.xs3.b xdut.xs4.a xdut.xs4.b xdut.xs5.a xdut.xs5.b xdut.xs6.a xdut.xs6.b
  meas tran found_from find v($node) at=$&t_from
  meas tran found_to find v($node) at=$&t_to
  let level_from = found_from
  let level_to = found_to
  echo "node $node"
  print level_from
  print level_to
end
.endc
.end
