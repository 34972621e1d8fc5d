* Dickson stage

.subckt sd_stage in out clk vss
x1 in out vss sd_diode
xa out clk vss xc_branch
xb out clk vss xc_branch
.ends sd_stage
