* Branch capacitor array

.subckt xc_branch top bot vss
XU1 top bot vss mim_unit
XU2 top bot vss mim_unit
XU3 top bot vss mim_unit
XU4 top bot vss mim_unit
.ends xc_branch
