* Brown-out and power-on monitor

.subckt vpp_monitor vpp vload vss

* Divide VPP in half
*   Each half is four units in series with one gate, so that it carries a few nanoamperes at
*   ff_hot. The lower half sits in its own n-well tied to half, so both halves match.
xupper1 upper1 half vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4
xupper2 upper2 half upper1 vpp sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4
xupper3 upper3 half upper2 vpp sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4
xupper4 half half upper3 vpp sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4
xlower1 lower1 vss half half sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4
xlower2 lower2 vss lower1 half sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4
xlower3 lower3 vss lower2 half sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4
xlower4 vss vss lower3 half sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4

* Bias the pair
xbias1 bias1 half vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4
xbias2 bias2 half bias1 vpp sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4
xbias3 bias3 half bias2 vpp sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4
xbias4 tail half bias3 vpp sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4

* Compare half with the reference
xleft reference reference tail tail sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
xright decision half tail tail sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2

* Stack the reference diodes
*   The upper diode sits in an isolated p-well tied to its source, because body effect there
*   would pull the release point down by about 0.2 V.
xtop reference reference middle middle sky130_fd_pr__nfet_g5v0d10v5 w=5 l=6
xbottom middle middle vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=6

* Mirror the left current
xmirror decision middle vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=6

* Add hysteresis while held
xkeep decision middle sink vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=6
xkeep_switch sink hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1

* Invert the decision
*   While VPP rises fast the starved pair leaves decision where its capacitance puts it, near
*   0.3 VPP. The narrow upper device and the long lower one keep hold high there, even at
*   sf_cold, where the NMOS is the stronger.
xinvert_up hold decision vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
xinvert_down hold decision vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4

* Switch the load
xswitch1 vload hold vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xswitch2 vload hold vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xpulldown vload hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1

.ends vpp_monitor
