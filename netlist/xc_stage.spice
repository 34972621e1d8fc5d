* Pump stage

.subckt xc_stage in out clk clkb vss
x1 in out a b vss xc_switch
xa a clk vss xc_branch
xb b clkb vss xc_branch
.ends xc_stage
