magic
tech sky130A
timestamp 1798132424
<< checkpaint >>
rect -680 -680 3180 3180
rect 470 -780 2030 -680
<< metal2 >>
rect 1100 -150 1400 2550
<< metal3 >>
rect -50 -50 2550 2550
rect 1150 -150 1350 -50
<< mimcap >>
rect 0 1450 2500 2500
rect 0 1050 1050 1450
rect 1450 1050 2500 1450
rect 0 0 2500 1050
<< mimcapcontact >>
rect 1050 1050 1450 1450
<< metal4 >>
rect 1150 1460 1350 2550
rect 1040 1450 1460 1460
rect 1040 1350 1050 1450
rect -50 1150 1050 1350
rect 1040 1050 1050 1150
rect 1450 1350 1460 1450
rect 1450 1150 2550 1350
rect 1450 1050 1460 1150
rect 1040 1040 1460 1050
rect 1150 -50 1350 1040
<< labels >>
rlabel metal4 1200 1200 1300 1300 0 top
port 1 nsew
rlabel metal3 1200 -150 1300 -100 0 bot
port 2 nsew
rlabel metal2 1200 2500 1300 2550 0 vss
port 3 nsew
<< properties >>
string generated_by layout/mim_unit.tcl
<< end >>
