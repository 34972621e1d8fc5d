* MIM capacitor unit

.subckt mim_unit top bot vss
XC1 top bot sky130_fd_pr__cap_mim_m3_1 w=25 l=25
.ends mim_unit
