* Charge count of the held runs

* Set these before this file is included
*   vhold       the source that holds VPP, whose current is counted
*   count_ends  a vector of the times to read the count at, let in a control section that
*               comes before this file

* Count the charge into vhold on a capacitor of 1 fF
*   The capacitor takes each step by the same integration rule as the pump's own charges, so
*   its charge over whole cycles is exact. An average of i(vhold) by meas is not: the first step
*   after each clock edge is a backward Euler step, and its mismatch with the trapezoidal sum
*   of meas reads some picoamperes off at 50 mV, and 9 nA off beside 1 pF of clock coupling.
fcount 0 count vhold 1
ccount count 0 1f
.ic v(count)=0

* Put a time point at the start of every cycle, for the sine drive too
vmark mark 0 pulse(0 1 0 {period/2} {period/2} 0 {period})
rmark mark 0 1meg

.control

* Read the count at every listed time
*   meas keeps seven digits only, so the count is read from the vectors, between the two time
*   points around each time. The count is 0 at the start.
let counts = vector(length(count_ends))
let j = 0
while j < length(count_ends)
  let t_at = count_ends[j]
  let counts[j] = 0
  if t_at > 0
    let n = floor(length(time) * mean(time lt t_at) + 0.5)
    let k = n - 1
    let counts[j] = v(count)[k] + (v(count)[n] - v(count)[k]) * (t_at - time[k]) / (time[n] - time[k])
  end
  let j = j + 1
end
.endc
