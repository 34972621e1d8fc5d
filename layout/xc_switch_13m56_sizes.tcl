# Cross-coupled switch sizes of the 13.56 MHz pump

# Set the fingers per device, their width and the gate length in microns
#   A device's fingers start and end on its source, so each finger count must be even.
set nf_n 6
set w_n 10.0
set nf_p 4
set w_p 10.0
set gate_l 0.35
