Held-output bench of the cross-coupled pump
* VPP is held at vstart by a source. Every stage output and branch node starts from the level
* that a long run recorded, less a margin, so that no node holds charge to give (start.spice,
* written by bench/held.tcl). The current into the source is averaged over the last window
* cycles of the run, and every inner node is printed at the start and the end of that window.

xdut clk clkb vpp 0 xc_pump
.param amplitude = {vdd} start = 0 top = 0
.include $ROOT/bench/pump.spice

* Start from the recorded levels
*   A later .ic of a node overrides an earlier one, so these replace the zeros of pump.spice.
.include start.spice

vhold vpp 0 {vstart}
.csparam cycles = {cycles}
.csparam window = {window}

* Resolve the picoamperes that the switches carry at 200 mV and ss_cold
.option num_threads=1 abstol=1e-16
.tran {period/10} {(cycles + 0.5)*period} uic

.control
set noaskquit
set numdgt = 12
run

* Average the delivered current over whole cycles of the window
let t_from = (cycles - window) * period
let t_to = cycles * period
meas tran mean_current avg i(vhold) from=$&t_from to=$&t_to
let delivered = mean_current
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
