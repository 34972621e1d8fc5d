* Brown-out and power-on monitor, trip point from NMOS devices alone

.subckt vpp_monitor vpp vload vss

* Set the reference current
*   Two natives in series with their gates on vss keep the current to 3.5 nA at sf at 85 C.
xnative1 reference vss native vss sky130_fd_pr__nfet_05v0_nvt w=1 l=20
xnative2 native vss vss vss sky130_fd_pr__nfet_05v0_nvt w=1 l=20

* Mirror the reference into the decision node
xsource_diode reference reference vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8
xsource decision reference vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8

* Stack the three diodes from VPP
*   The upper two sit in isolated p-wells tied to their sources, because body effect would
*   spread the trip point over the corners.
xstack1 vpp vpp stack1 stack1 sky130_fd_pr__nfet_g5v0d10v5 w=2.4 l=20
xstack2 stack1 stack1 stack2 stack2 sky130_fd_pr__nfet_g5v0d10v5 w=2.4 l=20
xstack3 stack2 stack2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.4 l=20

* Mirror the stack current out of the decision node
xsink decision stack2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.4 l=20

* Add hysteresis while released
xkeep decision stack2 keep vss sky130_fd_pr__nfet_g5v0d10v5 w=3.5 l=20
xkeep_switch keep released vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1

* Buffer the decision
xinvert1_up released decision vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4
xinvert1_down released decision vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4
xinvert2_up hold released vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2
xinvert2_down hold released vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2

* Hold the load off at power-on
*   While VPP rises at thousands of volts a second, the nodes run on picoamperes at cold and
*   follow their capacitance instead. These gate capacitors pull the decision and the hold up
*   with VPP and keep the buffer between them low.
xpower_on_decision vpp decision vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
xpower_on_released vss released vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
xpower_on_hold vpp hold vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2

* Hold the load's rail down at power-on
*   In the first nanoseconds the switches' drains couple the load's rail up with VPP, by more
*   than half at ss_cold, while the pull-down is still off. A real load holds its rail down by
*   its own capacitance, and this one does so where the bench's load has none.
xpower_on_load vss vload vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2

* Switch the load
xswitch1 vload hold vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xswitch2 vload hold vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpulldown vload hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1

.ends vpp_monitor
