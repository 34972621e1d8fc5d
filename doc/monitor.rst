VPP monitor
===========

``vpp_monitor`` holds the tag's load off while VPP comes up, connects it once VPP rises through about 1.55 V, and takes it off again when VPP falls about 0.13 V below that point. It runs from VPP alone and draws 0.39 nA at tt. Every device is a 5 V device of the kit (``nfet_g5v0d10v5``, ``pfet_g5v0d10v5`` and the native ``nfet_05v0_nvt``), because VPP reaches about 2.27 V when the pump is unloaded. The schematic is ``netlist/vpp_monitor.spice``. The layout is ``mag/vpp_monitor.mag``, drawn by ``layout/vpp_monitor.tcl``.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vpp
     - supply
     - pumped rail, the monitor's only supply
   * - vload
     - output
     - the load's supply, connected to vpp through the load switch once released; before that, held at vss once VPP is high enough to drive the monitor's devices (below that, a load that draws almost no current can follow VPP)
   * - vss
     - ground
     - substrate

The load's decoupling goes on vpp, ahead of the load switch, and not on vload. The benches that run the monitor behind the pump put 10 pF on vpp, the others drive vpp from a source, and none puts a capacitor on vload, so every figure of this page is for no capacitor on vload. A capacitor on vload shares the charge of vpp at the release: VPP drops toward Cvpp / (Cvpp + Cvload) of its level before the pump refills it, so a capacitor on vload that is comparable to the one on vpp can pull VPP below the point where the monitor takes the load off.

How it works
------------

The release point comes from NMOS devices alone, so that the kit's sf and fs corners, which skew the NMOS against the PMOS, move both sides of the comparison together. A stack of three diode-connected ``nfet_g5v0d10v5`` runs from VPP to ground, and its current rises by about a decade for every 0.4 V of VPP. The upper two diodes sit in isolated p-wells in deep n-well, each tied to its own source, because body effect would spread the release point over the corners. Two natives ``nfet_05v0_nvt`` in series, with their gates on ground, set a reference current that hardly depends on VPP, and a PMOS mirror of 4 um by 8 um devices copies it into the node ``decision``. A mirror of the bottom diode sinks the stack current from the same node. While the stack carries less than the natives, ``decision`` sits near VPP. Once it carries more, ``decision`` falls to ground, and two inverters turn it into ``released`` and ``hold``. The PMOS mirror sets only the ratio of the two currents, so its threshold enters the release point only through the log of a mismatch.

The ratio of the stack's width to the natives' also sets a term proportional to absolute temperature, three times n kT/q times the log of that ratio, which cancels most of the fall of the NMOS thresholds with temperature. The stack width (2.4 um by 20 um) was chosen for that balance and for a release near 1.55 V. The natives are 1 um by 20 um each, two in series, so that the reference stays at 3.5 nA at sf at 85 C, where it is largest, and the quiescent current within 10 nA.

A second mirror leg of 3.5 um by 20 um, switched on while the load is released, sinks more of the stack's current from ``decision``, so VPP must fall further before the load is taken off. That gives the hysteresis, about three times n kT/q times the log of 2.5. ``hold`` drives the load switch, two PMOS fingers of 1 um by 0.5 um from vpp to vload, and an NMOS that pulls vload to vss.

At power-on every node starts at 0 V, and at cold the natives carry picoamperes, so the nodes follow their capacitance while VPP rises at thousands of volts a second. Gate capacitors pull ``decision`` and ``hold`` up with VPP and hold ``released`` at ground, so once VPP is high enough to drive the monitor's 5 V devices, vload is held at vss and the load stays off until the comparison decides. Without these capacitors the system bench on the schematic released the load at 1.38 V at fs_cold and took it off again. While VPP is still too low for those devices to conduct, nothing holds vload, and a load that draws almost no current, such as a bare capacitor, can follow VPP until the NMOS that pulls vload to vss conducts. The tracks of vload run beside quiet nets. With them beside the tracks of vpp, the extracted monitor's vload rose above half of VPP in the first nanoseconds of the system bench at ss_cold, which counted as a release.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W (um)
     - L (um)
     - Count
     - Role
   * - xnative1, xnative2
     - nfet_05v0_nvt
     - 1
     - 20
     - 2
     - reference current, gates on vss
   * - xsource_diode, xsource
     - pfet_g5v0d10v5
     - 4
     - 8
     - 2
     - mirror of the reference into decision
   * - xstack1, xstack2
     - nfet_g5v0d10v5
     - 2.4
     - 20
     - 2
     - upper diodes of the stack, each in an isolated p-well at its source
   * - xstack3
     - nfet_g5v0d10v5
     - 2.4
     - 20
     - 1
     - bottom diode of the stack
   * - xsink
     - nfet_g5v0d10v5
     - 2.4
     - 20
     - 1
     - mirror of the stack current out of decision
   * - xkeep, xkeep_switch
     - nfet_g5v0d10v5
     - 3.5 and 1
     - 20 and 1
     - 2
     - hysteresis leg, on while released
   * - xinvert1_up, xinvert1_down
     - pfet and nfet_g5v0d10v5
     - 0.42
     - 4
     - 2
     - inverter from decision to released
   * - xinvert2_up, xinvert2_down
     - pfet and nfet_g5v0d10v5
     - 0.42
     - 2
     - 2
     - inverter from released to hold
   * - xpower_on_decision, xpower_on_hold
     - pfet_g5v0d10v5
     - 4 and 2
     - 4 and 2
     - 2
     - gate capacitors to vpp
   * - xpower_on_released, xpower_on_load
     - nfet_g5v0d10v5
     - 2
     - 2
     - 2
     - gate capacitors to vss
   * - xswitch1, xswitch2
     - pfet_g5v0d10v5
     - 1
     - 0.5
     - 2
     - load switch
   * - xpulldown
     - nfet_g5v0d10v5
     - 0.42
     - 1
     - 1
     - holds vload at vss


Benches
-------

Every bench is a plain ngspice deck or a command of ``signoff/vpp_monitor.toml``, which lists the pump's cells too, so that the system bench runs signoff's extracted pump. Each deck sets ngspice's gmin to 1 fS, because its default of 1 pS across every junction would swamp the picoamperes that the monitor carries at ss_cold.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it does
     - Figures
   * - ``ramp.sp``
     - VPP from a source, ramped from 0 V to 2.2 V and back over ten million cycles each way (0.22 V/s, or N cycles with ``--at ramp=N``), with a hold at 1.6 V on the way down, and a 100 nA load on vload that draws nothing at 0 V
     - v_release and v_fall (VPP where vload first crosses half of VPP each way), releases and removals (every crossing each way while VPP is above 0.5 V), hysteresis, iq_na (the mean current from the source less the load current over the second half of the hold)
   * - ``system.sp``
     - the extracted pump started from 0 V with 10 pF on vpp, the monitor and the 100 nA load, 1,500 cycles
     - releases and removals (crossings of vload through half of VPP), vpp (mean over the last 200 cycles, printed only when the load stays connected through them), release_us, v_at_release, drift_mv
   * - ``dropout.sp``
     - the extracted pump with 10 pF on vpp, the monitor and the 100 nA load: 1,500 cycles of start-up, the clocks held at 0 V for a stated count of cycles (300, or N with ``--at stopped=N``), then 1,500 cycles after the restart. Run by ``make monitor-dropout`` from ``signoff/monitor_crossings.toml``, outside CI; no row reads it.
     - vpp_at_stop, v_off and off_us (VPP where vload first falls through half of VPP after the stop, and the time from the stop), least_vpp (up to the restart), releases_after (crossings of vload up through half of VPP after the restart), v_back and back_us (VPP at the first of them, as its greatest value before the crossing, and the time from the restart), vpp_end (mean over the last 100 cycles)
   * - ``stress.sp``, ``stress.tcl``
     - VPP run up to six times the clock amplitude (2.4 V, which no six-stage pump at that amplitude can pass), held and run down. The driver reads every device from the netlist that signoff simulates and checks each against its rating.
     - greatest_v, margin_v, and a line per device

A missing crossing prints no figure, so its row fails rather than reading zero. The tests ``monitor-dropout-figures``, ``monitor-dropout-no-take-off``, ``monitor-dropout-two-releases`` and ``monitor-dropout-garbled`` run the dropout bench on a stand-in pump whose rail falls from 2 V to 1.2 V while the clocks are stopped, and on the switch that stands in for the monitor. The first compares the take-off with a hand calculation from the rail's slope and the stand-in's 1 pF (76.3 us after the stop, at 1.39 V), and the release after the restart with the rail's crossing of 1.55 V (87.5 us after the restart). A rail that stays above the falling point prints no take-off and no release after it, a rail that dips again counts two releases, and a garbled figure fails to read. The tests ``monitor-ramp-no-crossing, ``monitor-ramp-one-release`` and ``monitor-ramp-chatter`` run the ramp bench on stand-ins that never release, release once each way, and release twice on the way up (three releases in all). The ratings are 5.0 V for a ``g5v0d10v5`` device, its gate rating as the kit's name gives it (g5v0), taken for every pair of terminals, 5.0 V for the native ``nfet_05v0_nvt`` as its name gives it, and 1.95 V for a 1.8 V device. The stress driver fails when a device is past its rating, missing from the printout, printed twice or printed in a garbled line (``tests/monitor.test``).

Layout
------

``layout/vpp_monitor.tcl`` draws the cell into ``mag/vpp_monitor.mag`` (``make mag``), about 202 um by 32 um including its ring, 6,480 um2 as signoff measures its bounding box. The top row holds the n-well at vpp, with the reference mirror as one strip whose two devices share the vpp contact, the power-on capacitors, the inverters' PMOS and the load switch. The bottom row holds the two upper diodes of the stack, each in its isolated p-well inside a deep n-well of its own with an n-well ring tied to vpp, their deep n-wells 6.3 um apart, and each p-well tapped at both ends of its 20 um gate. The rest of the row holds the natives, the bottom diode with its mirror, the hysteresis leg, the inverters' NMOS, the pull-down and the power-on capacitors on the substrate. A substrate ring tied to vss surrounds the cell. The ports vpp and vload are labelled on metal 2, and vss on the ring.

The cell is not in ``make check-rings``, because that check asks every nfet of a pump cell to lie inside a deep n-well, and most of the monitor's NMOS sit on the substrate by design.

Results
-------

The figures below come from ``signoff run signoff/vpp_monitor.toml`` on 2026-12-24, on the extracted monitor and the extracted pump, at the monitor's corners tt, ss_cold and ff_hot and its own corners sf_cold and fs_cold, the pump's weak ones. It ended in SIGNOFF PASS after 80 s on eight cores, with 295 s of user and 9 s of system processor time (``/usr/bin/time`` around the run), and every corner counted one release over the ramp. The ramp bench ramps at 0.22 V/s.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_cold
   * - v_release (V)
     - 1.5 to 1.6
     - 1.546
     - 1.556
     - 1.546
     - 1.599
     - 1.571
   * - hysteresis (V)
     - at least 0.05
     - 0.132
     - 0.136
     - 0.165
     - 0.121
     - 0.157
   * - iq_na at 1.6 V (nA)
     - at most 10
     - 0.390
     - 0.020
     - 4.11
     - 0.152
     - 0.010
   * - system releases
     - exactly 1 at the weak corners
     -
     - 1
     -
     - 1
     - 1
   * - system vpp (V)
     - at least 1.6 at the weak corners
     -
     - 1.946
     -
     - 1.738
     - 1.733

Note that sf_cold releases only 1 mV below the limit. The stress bench gave a least margin of 2.60 V at every corner. The 40 mismatch samples of v_release at tt range from 1.518 V to 1.569 V, so the stretch row v_release_mc is met.

Every row of the monitor's specification is a stretch row, which signoff never fails. Rows of the project's own stand behind them, binding, in ``signoff/vpp_monitor.toml``: release_point (1.5 V to 1.6 V), ramp_releases (exactly one release over the ramp up and down, so that a monitor that chatters fails), hysteresis_held (at least 50 mV) and quiescent_held (at most 10 nA) at every corner, and system_releases_weak (exactly 1) and system_vpp_weak (at least 1.6 V) at ss_cold, sf_cold and fs_cold. Three faults are planted against them, each a patch that signoff applies to a copy:

.. list-table::
   :header-rows: 1

   * - Fault
     - Change
     - Caught by
   * - monitor_stack_short
     - the stack shortened by one diode, in schematic and layout
     - release_point, 1.03 V to 1.06 V at every corner
   * - monitor_diode_narrow
     - the upper stack diode narrowed from 2.4 um to 1.6 um, in schematic and layout
     - release_point, 1.614 V at sf_cold
   * - monitor_keep_width
     - the keeper switch drawn 1.5 um wide against the schematic's 1 um
     - LVS

The fault of the first monitor's review, the inverter's pull-up widened by 14%, is not planted. On this design it moves nothing that a row judges: with the first inverter's PMOS at 0.48 um instead of 0.42 um, the schematic released at 1.544 V, 1.539 V, 1.546 V, 1.596 V and 1.548 V at tt, ss_cold, ff_hot, sf_cold and fs_cold, with a hysteresis of 0.107 V to 0.164 V (``signoff sim signoff/monitor_candidate.toml ramp --schematic``, 2026-12-24), because the decision node swings from rail to rail and the inverter's threshold does not set the release point.

Start-up rate
-------------

At cold the natives carry 6 pA (fs_cold) to 20 pA (ss_cold), so the monitor decides slowly. The pump itself starts far faster than the ramp bench. Unloaded into 10 pF, the extracted pump passes 1.5 V at 4,056 V/s at fs_cold, 5,628 V/s at ss_cold and 5,864 V/s at sf_cold (``signoff sim signoff/datasheet.toml startup_wave --at iload=0``, the slope over 10 us about 1.5 V, 2026-12-24), so fs_cold sets the slowest start-up at about 4,000 V/s. A monitor within the quiescent row cannot follow that rate at cold. In the system bench it releases late, on the pump's way to its unloaded level, at 2.03 V at sf_cold and 2.11 V at fs_cold, and the rail then holds 1.74 V and 1.73 V at 100 nA with one release. On the ramp bench the release on the schematic lags to 1.72 V at 22 V/s and to 1.96 V at 220 V/s at fs_cold (see below). The rows therefore hold at 0.22 V/s only, and the miss at the pump's start-up rate stands in ``signoff/pending``.

Dropout
-------

Finding D2 of the design review asks that the load come off before VPP falls a stated amount below the falling point when the link drops, and that it be released exactly once after the restart, at the release point. The amount stated here is 0.1 V below the falling point that the ramp bench measures at the same corner. The monitor as drawn misses both parts at every corner. The dropout bench ran on the extracted pump and monitor on 2026-12-25 with the commands that ``make monitor-dropout`` runs (``signoff sim signoff/monitor_crossings.toml dropout --corner C --samples 0 --at stopped=N``, N = 300 and 100, five at a time into folders of their own):

.. list-table::
   :header-rows: 1

   * - Figure (clocks stopped 300 cycles)
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_cold
   * - VPP at the stop (V)
     - 2.174
     - 1.945
     - 1.672
     - 1.738
     - 1.725
   * - falling point on the ramp bench (V)
     - 1.414
     - 1.420
     - 1.381
     - 1.478
     - 1.414
   * - v_off, VPP at the take-off (V)
     - 0.793
     - 0.950
     - 0.612
     - 0.998
     - 0.763
   * - off_us, take-off after the stop (us)
     - 243
     - 124
     - 96
     - 82
     - 168
   * - releases_after
     - 1
     - 1
     - 1
     - 1
     - 1
   * - v_back, VPP at the release after the restart (V)
     - 0.892
     - 0.993
     - 0.741
     - 1.050
     - 0.913
   * - back_us, release after the restart (us)
     - 0.65
     - 0.94
     - 3.1
     - 1.2
     - 2.6

With the clocks stopped, the 100 nA load takes VPP down at about 8 mV to 11 mV a microsecond, and the load comes off only 0.38 V to 0.77 V below the falling point, about where the load switch itself runs out of gate drive. After the restart the load is released within 3.1 us, at 0.74 V to 1.05 V, so the rail comes back without the power-on hold, which is the fault that D2 names. With the clocks stopped for 100 cycles:

.. list-table::
   :header-rows: 1

   * - Figure (clocks stopped 100 cycles)
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_cold
   * - least_vpp, up to the restart (V)
     - 1.454
     - 1.075
     - 0.595
     - 0.936
     - 1.099
   * - v_off (V)
     - none
     - none
     - 0.612
     - 0.998
     - none
   * - v_back (V)
     - none
     - none
     - 0.710
     - 1.081
     - none

At tt VPP stayed above the falling point, so no take-off is right there. At ss_cold and fs_cold VPP fell 0.35 V and 0.32 V below the falling point and the load stayed connected through the dropout and the restart; at ff_hot and sf_cold it came off late and was released again within 0.7 us of the restart, at 0.71 V and 1.08 V.

The cause is the charge on the stack's inner nodes. A probe of the schematic at tt (the dropout deck with node prints at set times after the stop) shows the gate of the PMOS mirror following VPP within a few millivolts, while ``stack1``, which carries the 2.4 um by 20 um gate of the middle diode, fell only 0.47 V while VPP fell 0.75 V over the first 100 us, and ``stack2`` only 0.18 V. With the top diode turned off, the stack's stored charge runs down through the lower diodes, whose current falls as it runs down, so the mirrors go on sinking from ``decision`` until VPP is below 0.8 V, and ``decision`` never rose above 12 mV in the 300 cycles. The long gates are there for matching: a mismatch of the sink against the bottom diode enters the release point at about 0.4 V per decade of current ratio. Attempts on the schematic at tt with the clocks stopped 300 cycles (``signoff sim ... dropout --schematic`` on a copy of the project with the change, 2026-12-25), each taking the load off at 0.798 V about 236 us after the stop and releasing it 0.54 us after the restart at 0.884 V, all within 1 mV and 2 us of one another:

- the monitor as drawn;
- the power-on capacitor of ``decision`` (4 um by 4 um, to VPP) removed, since it pulls ``decision`` down while VPP falls;
- the bottom diode and its two mirrors shortened from 20 um to 4 um at the same ratios of width to length, a twenty-fifth of the gate on ``stack2``, which leaves the charge on ``stack1``;
- a MIM capacitor of 15 um by 15 um from VPP to the gate of the PMOS mirror, with and without the power-on capacitor of ``decision``;
- a MIM capacitor of 15 um by 15 um across each of the three stack diodes, so that a fast change of VPP divides over the stack as the diodes divide it at rest, with and without the power-on capacitor of ``decision``; this one counted two releases after the restart.

With the capacitors across the stack, a probe showed ``stack2`` at 1.45 V of VPP 39 mV above a third of VPP, its share at rest, and at 1.21 V 56 mV above, so that the sink still carried three to five times the current that the stack carries at rest at those levels, while ``decision`` stayed below 0 V. The take-off at 0.798 V in every attempt is where the load switch runs out of gate drive, not a decision of the comparator.

The fix that D2 names, a least bias at cold within the quiescent row, does not fit this reference: the natives' current spans about four hundred times from fs_cold (10 pA drawn at 1.6 V) to ff_hot (4.11 nA), so a bias that empties the stack fast at cold breaks the quiescent row at ff_hot, and even at ff_hot the load came off only at 0.61 V. It needs a stack whose inner nodes are emptied when VPP falls, a reference whose current does not fall away at cold, or a path that takes the load off from the fall of VPP itself; each is new design work, not done here. The miss stands in ``signoff/pending`` under seglatch:monitor:dropout, and no row of the configuration reads the dropout bench.

Fast comparator: schematic study
--------------------------------

This section records a schematic study toward the monitor of the dropout and start-up-rate work (plan, Monitor, the dropout paragraphs; findings D2, E2 and E5 of the design review). Nothing here is drawn, extracted or signed off, and the signed-off monitor above is unchanged. Every run was ``signoff sim`` on the schematic (``--schematic --samples 0``, one core a run), in a copy of the project whose ``netlist/vpp_monitor.spice`` held the candidate and whose configuration added two benches to ``signoff/monitor_crossings.toml``: the ramp bench at the thirteen conditions, and a quick dropout deck (``study/monitor_fast/dropout_quick.sp``) on the monitor alone, 2026-12-25. The quick deck holds VPP at 1.65 V with a stiff source, lets it fall under the 100 nA load and 10 pF for 300 us, and then drives it with a pump model, 150 nA times tanh((2.2 V - VPP) / 0.3 V), about 14 V/ms at 1.6 V with the load off; it screens candidates, and the dropout bench with the pump's schematic judges them. The ramp bench ran at 2.2 V/s (``--at ramp=1000000``) to screen and at its own 0.22 V/s for the figures below; the two agreed within 2 mV on the candidate. Its ``settle`` was made a twentieth of the ramp in the copy, which leaves the 0.22 V/s deck unchanged, so that a ramp at 4,000 V/s (``--at ramp=550``) does not hold its top level for half a second.

Principle
~~~~~~~~~

The candidate keeps the comparison of a 5 V NMOS with a native, which sets the drawn monitor's trip point, but makes it with a differential pair whose tail current comes from a chain of 100 PMOS of 0.42 um by 20 um in series from VPP with their gates on vss, into an NMOS diode (the plan's probe used 60). A stack of four equal diodes in isolated p-wells, each with a MIM unit across it, divides VPP by four at rest and on a fast step alike. The pair compares three quarters of VPP on the gate of the 5 V NMOS with a quarter on the native, so that it balances where VPP / 2 equals the difference of the two gate voltages at the pair's current. In weak inversion that difference depends on the current only through the difference of the two devices' slope factors, so the trip point follows the natives' tracking of the 5 V NMOS over temperature while the pair runs on nanoamperes at every corner. A capacitor from VPP adds its current to the tail while VPP rises, because the chain is an RC line with about 840 um2 of 5 V gate: in a run at 4,000 V/s of a candidate with 60 devices its bias node came up only about 440 us after the start from 0 V.

The pair's mirror sits on the 5 V NMOS's side, and its output on the native's side drives a small PMOS against a sink from the bias: the output falls below the trip point, and also whenever VPP is too low for the mirror to run, so the comparator holds the load off in both cases. That PMOS drives the load switch's gate directly. Gate capacitors hold the output, ``released`` and ``hold`` on the held side while VPP rises from 0 V, as in the drawn monitor.

The schematic of the candidate called F5 below is ``study/monitor_fast/vpp_monitor.spice``, typed out with its chain by ``study/monitor_fast/write.tcl``.

Figures of F5
~~~~~~~~~~~~~

F5: divider diodes 1 um by 2 um; 5 V NMOS 1 um by 5 um, with a second one switched in while released for the hysteresis; native 6 um by 2 um; mirror 1 um by 4 um; the tail three times the chain's current; a boost capacitor of 15 um by 15 um. At 0.22 V/s:

.. list-table::
   :header-rows: 1

   * - Condition
     - Release (V)
     - Hysteresis (V)
     - Current at 1.6 V (nA)
   * - tt
     - 1.568
     - 0.095
     - 5.53
   * - ss_cold
     - 1.569
     - 0.084
     - 4.28
   * - ff_hot
     - 1.568
     - 0.108
     - 7.99
   * - sf_cold
     - 1.539
     - 0.082
     - 4.14
   * - fs_cold
     - 1.594
     - 0.081
     - 6.55
   * - ss_cold_high
     - 1.569
     - 0.083
     - 4.28
   * - ff_hot_high
     - 1.568
     - 0.108
     - 7.99
   * - ss_hot
     - 1.574
     - 0.110
     - 5.21
   * - ff_cold
     - 1.565
     - 0.080
     - 6.39
   * - sf_room
     - 1.539
     - 0.095
     - 4.68
   * - sf_hot
     - 1.542
     - 0.110
     - 6.82
   * - fs_room
     - 1.596
     - 0.093
     - 6.64
   * - fs_hot
     - 1.599
     - 0.107
     - 7.05

Every condition releases within 1.5 V to 1.6 V, against 1.491 V to 1.599 V for the drawn monitor, with the spread now set by the skew of the kit's sf and fs corners between the 5 V NMOS and the native (about 60 mV) rather than by temperature. The current stays within 10 nA at 1.6 V at every condition.

What F5 misses:

- At 4,000 V/s it releases at 1.606 V at tt, 1.610 V at ss_cold, 1.598 V at ff_hot, 1.583 V at sf_cold and 1.628 V at fs_cold, 30 mV to 44 mV above its slow release.
- Mismatch: over 40 samples at tt at 2.2 V/s the release lay between 1.500 V and 1.615 V, with a sigma of 29 mV, against 9.5 mV for the drawn monitor.
- On the dropout bench with the pump's schematic (``dropout --schematic --at stopped=N``) at the five corners, stopped 300 and 100 cycles, the load came off at 1.492 V at tt, 1.492 V at ss_cold and 1.516 V at fs_cold, above the falling point of the same corner (1.474 V, 1.485 V and 1.513 V), and at 1.382 V at ff_hot and 1.436 V at sf_cold, 78 mV and 21 mV below it (1.460 V and 1.457 V). It was released exactly once after every restart, but at 1.65 V to 1.85 V: stopped 300 cycles, at 1.845 V at tt, 1.743 V at ss_cold, 1.698 V at ff_hot, 1.692 V at sf_cold and 1.658 V at fs_cold, 6 us to 31 us after the restart. With the load off the pump brings VPP back at tens of volts a millisecond (VPP rose from about 1.46 V to 1.85 V within 6 us at tt), far faster than the start from 0 V.
- The quick deck took the load off 37 mV to 55 mV below the falling point at the five corners and released it at 1.67 V to 1.71 V after its restart.

Findings
~~~~~~~~

- The trip point rises with the tail current, by 50 mV from one to three times the chain's current and 43 mV more at nine times (at tt, the same at sf and fs). The study reads this as the larger slope factor of the thick-oxide 5 V NMOS against the native; it was not separated from body effect by a run. A boost that scales with the rate of rise therefore lifts the trip at a fast rise, which the study takes for most of F5's late release after a restart: at 60 V/ms the boost capacitor of 0.45 pF adds about 27 nA to a tail of a few nanoamperes.
- The divider needs current at cold. With diodes of 0.42 um by 20 um at 0.4 V each, the taps at ss_cold lay far from their quarters of VPP on the slow ramp (the upper tap at 1.111 V with VPP at 1.628 V, against 1.221 V), left to the capacitors and the gate capacitance on them, and that candidate released at 1.627 V at ss_cold with a hysteresis of 0.67 V. With diodes of 2 um by 2 um and all else the same it released at 1.486 V there with a hysteresis of 0.117 V. The diodes of 1 um by 2 um of F5 carry 2.1 nA at sf_hot.
- A divider of two diodes with the 5 V NMOS's gate on VPP leaves the pair no headroom under a PMOS mirror, and its releases were erratic (0.96 V to 2.17 V).
- An inverter like the drawn monitor's first one crowbars on the comparator's output, whose low level is the tail's, about 0.35 V: 6.9 nA at sf_hot. Driving a small PMOS against a sink in its place removes it.
- With the mirror on the native's side the comparator released at 0.78 V to 1.01 V on the way up at sf_cold and fs_cold, where the mirror cannot run and the 5 V NMOS pulls the output down; putting the mirror on the 5 V NMOS's side makes that state hold the load off. Removing the output's gate capacitor, or lengthening the PMOS that it drives, brought the release at about 1.0 V back at 4,000 V/s.
- Larger devices (divider diodes 4 um by 8 um, 5 V NMOS 4 um by 20 um, native 24 um by 8 um, mirror 4 um by 16 um) cut the mismatch sigma at tt to 7.1 mV and the sf to fs spread at 27 C to 4 mV (1.602 V to 1.607 V), but released at 1.79 V to 1.84 V at 4,000 V/s, and once at 1.01 V at ss_cold, which the study puts down to the mirror's gates and the native's gate loading the output and the divider.
- Mismatch of F5 at tt, 40 samples at 2.2 V/s, with one group of devices enlarged at a time: divider diodes of 4 um by 8 um gave a sigma of 24.1 mV, the 5 V NMOS and its hysteresis twin of 4 um by 20 um 25.5 mV, and the mirror of 4 um by 16 um 20.2 mV, against 29.2 mV; read as independent parts, the mirror, the divider and the 5 V NMOS give about 21 mV, 16 mV and 14 mV. With the mirror of 4 um by 16 um and the tail five times the chain's current the sigma was 19.4 mV, and with the divider diodes of 4 um by 8 um as well 11.5 mV (1.567 V to 1.614 V); that last candidate released at 1.592 V at 2.2 V/s at tt and at 1.620 V at 4,000 V/s there, 1.643 V at fs_cold, drawing 8.2 nA at 1.6 V at tt. Over twelve of the thirteen conditions at 2.2 V/s (sf_hot's run had not ended when the study stopped) it released at 1.563 V to 1.625 V, above 1.6 V at fs_cold, fs_room, fs_hot and ss_hot, and drew up to 11.1 nA at ff_hot, over the quiescent row; at 4,000 V/s it released at 1.595 V to 1.643 V at the five corners, and on the dropout bench, stopped 300 cycles, it took the load off at 1.510 V, 1.503 V and 1.523 V at tt, ss_cold and fs_cold and released it once after the restart at 1.851 V, 1.729 V and 1.667 V. The divider's diodes carry their gate capacitance across themselves and do not slow the fast division; the 5 V NMOS's gate loads the upper tap and does.
- A sink from the boost on the mirror's side, which lowers the trip point only while VPP rises, moved the release at 4,000 V/s from 1.620 V to 1.484 V at tt and from 1.643 V to 1.567 V at fs_cold with a device of 0.42 um by 20 um beside the boost diode's 1 um by 20 um (1.473 V and 1.550 V with 0.5 um), but left the release after a restart on the dropout bench, stopped 100 cycles, at 1.810 V at tt and 1.670 V at fs_cold (F5: 1.788 V and 1.662 V). There VPP rose from 1.510 V to 1.810 V in 2.6 us at tt, about 115 V/ms: with the load off the pump's charged stages refill 10 pF far faster than the start from 0 V, so a release within 1.6 V after a restart at tt asks for a response of well under a microsecond after VPP passes the release point.

The trade between mismatch, which asks for area, and speed at a fast rise, which asks for little capacitance on the mirror and the divider taps, is open, as is a tail current that does not move the trip point. Nothing of this study is in a row, a fault or ``make``; the misses stand in ``signoff/pending`` under seglatch:monitor:dropout, seglatch:monitor:startup_rate and seglatch:monitor:crossings.

Crossings
---------

``make monitor-crossings`` runs the ramp bench on the extracted monitor at the eight crossings of the Corners section beyond the monitor's five corners, outside CI, one run folder a corner under ``build/monitor_crossings``. The table below is from its run of 2026-12-24. The monitor holds no resistor or capacitor of the kit, so the passives change nothing, and ss_cold_high and ff_hot_high read as ss_cold and ff_hot.

.. include:: generated/monitor_crossings_table.rst

Over the thirteen conditions the release point lies between 1.491 V (fs_hot) and 1.599 V (sf_cold), and it misses 1.5 V at ss_hot and fs_hot by 8 mV and 9 mV. The spread of about 105 mV is wider than the row. The skewed processes no longer move it far, since both sides of the comparison are NMOS, but the natives and the 5 V NMOS still differ between the fast-NMOS corners (sf, ff), where the release is highest, and the slow ones (ss, fs), and the temperature term is not cancelled exactly. The stack width was chosen from three attempts on the schematic, listed with the misses in ``signoff/pending``. The quiescent current is at most 6.12 nA (sf_hot).

The monitor on its schematic
----------------------------

``make monitor-candidate`` runs the ramp bench on the monitor's schematic (``signoff sim signoff/monitor_crossings.toml crossing_ramp --schematic``) at all thirteen conditions, and ``MONITOR_FLAGS="-ramp N"`` ramps over N cycles of 1 us instead of ten million. The tables below are from its runs of 2026-12-24, at 0.22 V/s, 22 V/s and 220 V/s, which ran the same netlists and ramp bench through a study configuration of their own, ``signoff/monitor_candidate.toml``, since folded into ``signoff/monitor_crossings.toml``, through which a rerun of the slow table gave the same figures. The runs named below with that configuration ran the same way.

.. include:: generated/monitor_candidate_table.rst

.. include:: generated/monitor_candidate_ramp_100000_table.rst

.. include:: generated/monitor_candidate_ramp_10000_table.rst

On its schematic at 0.22 V/s the monitor releases between 1.492 V (ss_hot and fs_hot) and 1.596 V (sf_cold), within 2 mV of the extracted monitor at tt and at the hot corners, and 3 mV to 23 mV below it at the cold ones. At 22 V/s the release lags at cold, to 1.717 V at fs_cold, 1.672 V at ss_cold and 1.648 V at sf_cold, and at 220 V/s to 1.96 V at fs_cold, with only the hot corners below 1.6 V. Over 40 mismatch samples at tt on the schematic (``signoff sim signoff/monitor_candidate.toml ramp --corner tt --schematic --samples 40``) the release point lay between 1.527 V and 1.566 V, with a sigma of 9.5 mV.
