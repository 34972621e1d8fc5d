v {xschem version=3.4.7 file_version=1.2
* Pump symbol test schematic
}
G {}
K {}
V {}
S {}
E {}
N -140 -20 -100 -20 {lab=clk}
N -140 20 -100 20 {lab=clkb}
N 100 0 140 0 {lab=vpp}
N 0 80 0 120 {lab=vss}
C {xc_pump.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -140 -20 0 0 {name=p1 sig_type=std_logic lab=clk}
C {lab_pin.sym} -140 20 0 0 {name=p2 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 140 0 0 1 {name=p3 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 0 120 3 0 {name=p4 sig_type=std_logic lab=vss}
