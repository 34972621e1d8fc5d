Held-output bench of the pumps

* Place the pump
*   bench/held.tcl puts the netlist's own pump in place of xc_pump, and its inner nodes in the
*   foreach line below.

xdut clk clkb vpp 0 xc_pump
.param amplitude = {vdd}
.include $ROOT/bench/clocks.spice

* Start VPP and every inner node
.include start.spice

vhold vpp 0 {vstart}
.csparam cycles = {cycles}
.csparam window = {window}

* Take the run's tolerances from the start file, which bench/held.tcl writes
* KLU solves the pump's matrix in less time than Sparse, to the same figures
.option num_threads=1 klu
.tran {period/10} {(cycles + 0.5)*period} uic

.control
set noaskquit
set numdgt = 12
run

* Print every inner node at both ends of the window
*   Each level is read half an edge before its cycle starts, on the flat part of the clocks.
*   Read at the start of the edge itself, meas found a branch node of the 13.56 MHz pump up to
*   10 mV into its edge at some cycles and not at others (held runs at tt, 2026-12-25), where
*   the edge is 1.5 ns long and a branch node moves 0.38 V over it.
let t_from = (cycles - window) * period
let t_to = cycles * period
let level_from_at = t_from - period / 100
let level_to_at = t_to - period / 100
foreach node xdut.n1 xdut.n2 xdut.n3 xdut.n4 xdut.n5 xdut.xs1.a xdut.xs1.b xdut.xs2.a xdut.xs2.b xdut.xs3.a xdut.xs3.b xdut.xs4.a xdut.xs4.b xdut.xs5.a xdut.xs5.b xdut.xs6.a xdut.xs6.b
  meas tran found_from find v($node) at=$&level_from_at
  meas tran found_to find v($node) at=$&level_to_at
  let level_from = found_from
  let level_to = found_to
  echo "node $node"
  print level_from
  print level_to
end

* Count at the ends of the last two windows
let count_ends = vector(3)
let count_ends[0] = (cycles - 2 * window) * period
let count_ends[1] = t_from
let count_ends[2] = t_to
.endc

.include $ROOT/bench/count.spice

.control

* Average the delivered current over whole cycles of each window
let delivered = 1e-15 * (counts[2] - counts[1]) / (t_to - t_from)
let delivered_prior = 1e-15 * (counts[1] - counts[0]) / (t_to - t_from)
print delivered
print delivered_prior
.endc
.end
