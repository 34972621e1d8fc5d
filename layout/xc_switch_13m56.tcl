# Switch cell generator of the 13.56 MHz pump
#   The cross-coupled switch of layout/xc_switch.tcl, drawn as xc_switch_13m56 from the sizes in
#   layout/xc_switch_13m56_sizes.tcl

set switch_cell xc_switch_13m56
source layout/xc_switch.tcl
