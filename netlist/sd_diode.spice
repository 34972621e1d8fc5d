* Dickson diode cell

.subckt sd_diode in out vss

* M1: in to out, gate on in, body on out
XM1_1 in in out out sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35
XM1_2 in in out out sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35
XM1_3 in in out out sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35
XM1_4 in in out out sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35
XM1_5 in in out out sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35
XM1_6 in in out out sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35
XM1_7 in in out out sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35
XM1_8 in in out out sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35

.ends sd_diode
