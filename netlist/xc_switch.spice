* Cross-coupled switch cell

.subckt xc_switch in out a b vss

* M1: a to in, gate b
XM1_1 a b in in sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35
XM1_2 a b in in sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35
XM1_3 a b in in sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35
XM1_4 a b in in sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35
XM1_5 a b in in sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35
XM1_6 a b in in sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35
XM1_7 a b in in sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35
XM1_8 a b in in sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35

* M2: b to in, gate a
XM2_1 b a in in sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35
XM2_2 b a in in sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35
XM2_3 b a in in sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35
XM2_4 b a in in sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35
XM2_5 b a in in sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35
XM2_6 b a in in sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35
XM2_7 b a in in sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35
XM2_8 b a in in sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35

* M3: a to out, gate b
XM3_1 a b out out sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
XM3_2 a b out out sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
XM3_3 a b out out sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
XM3_4 a b out out sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35

* M4: b to out, gate a
XM4_1 b a out out sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
XM4_2 b a out out sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
XM4_3 b a out out sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
XM4_4 b a out out sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35

.ends xc_switch
