Branch coupling of the extracted stage
* corner.spice holds the kit's models for the corner and the extracted cells
.include corner.spice
.option num_threads=1

* Step the two clocks apart by 0.2 V in 1 ns with the stage biased as stage 6 at 1.6 V
xsw in out a b 0 xc_switch
xca a clk 0 xc_branch
xcb b clkb 0 xc_branch
vin in 0 1.3333
vout out 0 1.6
vclk clk 0 pwl(0 -0.1 1n -0.1 2n 0.1)
vclkb clkb 0 pwl(0 0.1 1n 0.1 2n -0.1)

* Charge a lone branch by 1 pC to read its capacitance
xlone top 0 0 xc_branch
icharge 0 top pwl(0 0 1n 0 1.001n 1m 2n 1m 2.001n 0)

.ic v(a)=1.4667 v(b)=1.4667 v(top)=0
.tran 0.01n 3n uic
.control
set noaskquit
run
meas tran a0 find v(a) at=0.9n
meas tran a1 find v(a) at=3n
meas tran b0 find v(b) at=0.9n
meas tran b1 find v(b) at=3n
meas tran t0 find v(top) at=0.9n
meas tran t1 find v(top) at=3n
let alpha = ((a1 - b1) - (a0 - b0)) / 0.4
let cbranch = 1e-12 / (t1 - t0)
echo "alpha = $&alpha"
echo "cbranch = $&cbranch"
.endc
.end
