v {xschem version=3.4.7 file_version=1.2
* Cross-coupled pump symbol
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 0 100 0 {}
L 4 0 60 0 80 {}
L 4 -40 35 -20 35 {}
L 4 -20 35 -20 20 {}
L 4 -20 20 0 20 {}
L 4 0 20 0 5 {}
L 4 0 5 20 5 {}
L 4 20 5 20 -10 {}
L 4 20 -10 40 -10 {}
L 4 40 -10 40 -25 {}
L 4 40 -25 60 -25 {}
L 4 60 -25 60 -45 {}
L 4 55 -38 60 -45 {}
L 4 65 -38 60 -45 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=clk dir=in sim_pinnumber=1}
B 5 -102.5 17.5 -97.5 22.5 {name=clkb dir=in sim_pinnumber=2}
B 5 97.5 -2.5 102.5 2.5 {name=vpp dir=out sim_pinnumber=3}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout sim_pinnumber=4}
T {@symname} -75 -80 0 0 0.3 0.3 {}
T {@name} 80 -80 0 1 0.3 0.3 {}
T {clk} -75 -26 0 0 0.2 0.2 {}
T {clkb} -75 14 0 0 0.2 0.2 {}
T {vpp} 75 -6 0 1 0.2 0.2 {}
T {vss} 0 40 0 0 0.2 0.2 {hcenter=true}
