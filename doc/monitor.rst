VPP monitor
===========

``vpp_monitor`` holds the tag's load off while VPP comes up, connects it once VPP rises through about 1.56 V, and takes it off again when VPP falls about 0.15 V below that point. It runs from VPP alone and draws 0.5 nA at tt. Every device is a 5 V device of the kit (``nfet_g5v0d10v5`` and ``pfet_g5v0d10v5``), because VPP reaches about 2.27 V when the pump is unloaded. The schematic is ``netlist/vpp_monitor.spice``. The layout is ``mag/vpp_monitor.mag``, drawn by ``layout/vpp_monitor.tcl``.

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
     - the load's supply, connected to vpp through the load switch once released, held at vss before
   * - vss
     - ground
     - substrate

How it works
------------

Two halves of four PMOS units in series divide VPP, so the node ``half`` sits at VPP/2. The lower half sits in an n-well of its own tied to ``half``, so both halves match. A third set of four units, with its gate on ``half`` and its source on vpp, copies the divider's current into the tail of a PMOS pair. That current is a subthreshold current of a PMOS at VPP/2.

The left device of the pair feeds two stacked NMOS diodes, and its gate is the top of that stack, the node ``reference``. The right device compares ``half`` with it. The pair balances where the two NMOS gate voltages, at half the tail current, add up to VPP/2. Since the tail current rises with VPP/2 less the PMOS threshold, the balance lies at about four times the difference of the PMOS and NMOS thresholds, plus a term proportional to absolute temperature. That term is set by the current density of the NMOS diodes against the tail. The ss and ff processes move both thresholds the same way, and so does temperature, so their difference changes little from ss_cold to ff_hot. The diode size (5 um by 6 um) was chosen so that the proportional term balances what remains at the three corners. The upper diode sits in an isolated p-well in deep n-well, tied to its own source, because body effect there would pull the release point down by about 0.2 V.

The lower diode is mirrored onto the decision node by two half-width devices. While the load is held off, both pull down, so the pair releases only where its right current exceeds the left one. After release the second device is switched off, and the load stays connected until the right current falls below half of the left one. That gives the hysteresis without any extra current. An inverter turns the decision into ``hold``, which is high while the load is held off. ``hold`` drives the load switch, two PMOS fingers of 1 um by 0.5 um from vpp to vload, and an NMOS that pulls vload to vss.

At power-on every node starts at 0 V. The decision node starts low, so ``hold`` follows VPP and the switch stays off. While VPP rises quickly, the pair has almost no current and the decision node settles where its capacitance puts it, at about 0.3 VPP. The inverter has a narrow PMOS and a long NMOS, so ``hold`` stays high there even at sf_cold, where the NMOS is the stronger device.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W (um)
     - L (um)
     - Count
     - Role
   * - xupper1 to xupper4
     - pfet_g5v0d10v5
     - 1
     - 4
     - 4
     - upper half of the divider, n-well at vpp
   * - xlower1 to xlower4
     - pfet_g5v0d10v5
     - 1
     - 4
     - 4
     - lower half of the divider, own n-well at half
   * - xbias1 to xbias4
     - pfet_g5v0d10v5
     - 1
     - 4
     - 4
     - tail current of the pair, n-well at vpp
   * - xleft, xright
     - pfet_g5v0d10v5
     - 10
     - 2
     - 2
     - pair, own n-well at tail
   * - xtop
     - nfet_g5v0d10v5
     - 5
     - 6
     - 1
     - upper reference diode, isolated p-well at middle
   * - xbottom
     - nfet_g5v0d10v5
     - 5
     - 6
     - 1
     - lower reference diode
   * - xmirror, xkeep
     - nfet_g5v0d10v5
     - 2.5
     - 6
     - 2
     - mirror onto the decision node, xkeep only while held
   * - xkeep_switch
     - nfet_g5v0d10v5
     - 0.42
     - 1
     - 1
     - switches xkeep
   * - xinvert_up
     - pfet_g5v0d10v5
     - 0.42
     - 0.5
     - 1
     - inverter from decision to hold
   * - xinvert_down
     - nfet_g5v0d10v5
     - 0.42
     - 4
     - 1
     - inverter from decision to hold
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
     - VPP from a source, ramped from 0 V to 2.2 V and back over ten million cycles each way, with a hold at 1.6 V on the way down, and a 100 nA load on vload that draws nothing at 0 V
     - v_release and v_fall (VPP where vload crosses half of VPP), hysteresis, iq_na (the mean current from the source less the load current over the second half of the hold)
   * - ``system.sp``
     - the extracted pump started from 0 V with 10 pF on vpp, the monitor and the 100 nA load, 1,500 cycles
     - releases and removals (crossings of vload through half of VPP), vpp (mean over the last 200 cycles, printed only when the load stays connected through them), release_us, v_at_release, drift_mv
   * - ``stress.sp``, ``stress.tcl``
     - VPP run up to six times the clock amplitude (2.4 V, which no six-stage pump at that amplitude can pass), held and run down. The driver reads every device from the netlist that signoff simulates and checks each against its rating.
     - greatest_v, margin_v, and a line per device

A missing crossing prints no figure, so its row fails rather than reading zero. The ratings are 5.0 V for a ``g5v0d10v5`` device, its gate rating as the kit's name gives it (g5v0), taken for every pair of terminals, and 1.95 V for a 1.8 V device. The stress driver fails when a device is past its rating, missing from the printout, printed twice or printed in a garbled line (``tests/monitor.test``).

Layout
------

``layout/vpp_monitor.tcl`` draws the cell into ``mag/vpp_monitor.mag`` (``make mag``), 77 um by 35 um including its ring, 2,760 um2. The top row holds the n-well at vpp, with the divider's upper half and the bias stack as one strip of eight gates sharing the vpp contact, the inverter's PMOS and the load switch, and the n-well at tail with the pair split into two 5 um fingers each in the order left, right, right, left. The bottom row holds xtop in its isolated p-well inside a deep n-well, whose n-well ring is tied to vpp, the NMOS on the substrate, and the lower half of the divider in its n-well at half. A substrate ring tied to vss surrounds the cell. The ports vpp and vload are labelled on metal 2, and vss on the ring.

The cell is not in ``make check-rings``, because that check asks every nfet of a pump cell to lie inside a deep n-well, and six of the monitor's NMOS sit on the substrate by design.

Results
-------

The figures below come from ``signoff run signoff/vpp_monitor.toml`` on 2026-12-24, on the extracted monitor and the extracted pump. It ended in SIGNOFF PASS after 81 s on eight cores, with 229 s of user and 6 s of system processor time.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - v_release (V)
     - 1.5 to 1.6
     - 1.561
     - 1.588
     - 1.574
   * - hysteresis (V)
     - at least 0.05
     - 0.141
     - 0.483
     - 0.156
   * - iq_na at 1.6 V (nA)
     - at most 10
     - 0.520
     - 0.016
     - 7.24
   * - system releases
     - exactly 1 at ss_cold
     -
     - 1
     -
   * - system vpp (V)
     - at least 1.6 at ss_cold
     -
     - 1.943
     -

The stress bench gave a least margin of 2.60 V at every corner on the extracted monitor, with the greatest voltage, 2.4 V, across the load switch, the inverter and the pull-down.

The schematic run before the layout (``signoff run signoff/vpp_monitor.toml -j 2`` with the monitor's schematic, 2026-12-24) gave a release point of 1.558 V, 1.569 V and 1.573 V and a hysteresis of 0.134 V, 0.170 V and 0.156 V at tt, ss_cold and ff_hot. The hysteresis at ss_cold reads larger on the extracted monitor, because there the take-off lags the ramp by tens of milliseconds (see below).

In the schematic run, the system bench at ss_cold released the load after 297 us, at a VPP of 2.04 V, and VPP then settled at 1.943 V with a drift of -0.02 mV over the last 100 cycles.

The 40 mismatch samples of v_release at tt range from 1.516 V to 1.619 V on the extracted monitor, and three lie above 1.6 V, so the stretch row v_release_mc is missed and stands in ``signoff/pending``. On the schematic they ranged from 1.520 V to 1.612 V, with a mean of 1.561 V and a standard deviation of 23 mV. The spread comes mostly from the divider and the tail PMOS, whose threshold errors reach the release point four to six times over.

The monitor's currents follow the thresholds, so they differ by a factor of about 450 between ss_cold and ff_hot. At ss_cold the monitor carries a few picoamperes near its thresholds. In a scratch deck of VPP steps at ss_cold, it released the load 1.8 ms after a step from 1.5 V to 1.65 V, and took it off 126 ms after a step from 1.65 V to 1.35 V. At tt and ff_hot both took less than a millisecond. The ramp bench is slow for that reason, and the slow take-off is why the hysteresis reads largest at ss_cold.

Skewed corners
--------------

The release point follows the difference of the PMOS and NMOS thresholds, so it moves far at the skewed processes, which the monitor's locked corners do not hold. ``signoff sim`` of the ramp and system benches on a copy of ``signoff/vpp_monitor.toml`` with the corners sf_cold and fs_cold added gave the following on 2026-12-24.

.. list-table::
   :header-rows: 1

   * - Figure
     - sf_cold
     - fs_cold
   * - v_release (V)
     - 2.013
     - 1.055
   * - hysteresis (V)
     - 0.086
     - 0.259
   * - iq_na at 1.6 V (nA)
     - 0.006
     - 0.179
   * - system releases and removals
     - 1 and 1
     - 1 and 0
   * - system vpp (V)
     - none, the load is off
     - 1.713

At sf_cold, a corner of the pump's configuration, the pump holds only about 1.74 V at 100 nA, below the release point. The monitor releases the load at about 2.0 V and takes it off again at 1.74 V. VPP then rises back to the release point and stays there with the load off, while the decision node rests between its levels and the inverter draws a cross current from VPP. At fs_cold it releases at 1.06 V, and the pump still brings the loaded rail to 1.71 V.

Crossings
---------

``make monitor-crossings`` runs the ramp bench on the extracted monitor at every crossing of the Corners section, outside CI, one run folder a corner under ``build/monitor_crossings``. The table below is from its run of 2026-12-24. The monitor holds no resistor or capacitor, so the passives change nothing, and ss_cold_high and ff_hot_high read as ss_cold and ff_hot.

.. include:: generated/monitor_crossings_table.rst

The release point misses at seven of the ten crossings. It follows the difference of the PMOS and NMOS thresholds, which the skewed processes move apart (sf, release from 2.01 V to 2.09 V, and no release at all by 2.2 V at sf_hot) or together (fs, from 0.84 V to 1.09 V), and ss_hot moves it to 1.69 V. The quiescent current reaches 10.2 nA at fs_hot. A reference that does not rest on the difference of two device types would be needed to hold the release point over the skewed processes. These misses stand in ``signoff/pending``.


A candidate from NMOS devices alone
-----------------------------------

``netlist/candidate/vpp_monitor.spice`` holds a monitor whose release point comes from NMOS devices alone. It is a schematic only, with no layout yet, and the signed-off monitor above is unchanged. A stack of three diode-connected ``nfet_g5v0d10v5`` (2.3 um by 20 um) runs from VPP to ground, the upper two in isolated p-wells tied to their sources. A mirror of the bottom diode sinks the stack current from the decision node, and a PMOS mirror (4 um by 8 um) sources into it the current of two natives ``nfet_05v0_nvt`` in series (1 um by 20 um each) with their gates on ground. The load is released when the stack carries the natives' current. Both sides are NMOS, so the kit's sf and fs corners move them together. The ratio of the stack's width to the natives' also sets a PTAT term, 3 n kT/q times the log of the current ratio, which cancels most of the fall of the NMOS thresholds with temperature. A second mirror leg (3.5 um by 20 um), switched on while the load is released, gives the hysteresis. Two inverters of long 5 V devices buffer the decision, and gate capacitors pull the decision and the hold up with VPP at power-on, because at cold the nodes run on picoamperes and otherwise follow their capacitance while VPP rises fast.

``make monitor-candidate`` runs the ramp bench on the candidate's schematic (``signoff/monitor_candidate.toml``, ``--schematic``) at all thirteen conditions, and ``MONITOR_FLAGS="-ramp N"`` ramps over N cycles of 1 us instead of ten million. The tables below are from its runs of 2026-12-24, at 0.22 V/s, 22 V/s and 220 V/s.

.. include:: generated/monitor_candidate_table.rst

.. include:: generated/monitor_candidate_ramp_100000_table.rst

.. include:: generated/monitor_candidate_ramp_10000_table.rst

On the slow ramp the release point lies between 1.4997 V (fs_hot) and 1.6006 V (sf_cold). The stack width was chosen from three attempts on the slow ramp: 2.1 um gave 1.517 V to 1.609 V (a DC sweep at nine of the conditions), 2.2 um gave 1.508 V to 1.606 V, and 2.3 um the range above. The spread of about 100 mV is as wide as the row, so no width holds all thirteen conditions, and the two ends miss by under 1 mV. The natives and the 5 V NMOS still differ between the fast-NMOS corners (sf, ff), where the release is highest, and the slow ones. The hysteresis is 0.110 V to 0.172 V and the current at 1.6 V at most 6.03 nA (sf_hot). Over 40 mismatch samples at tt (``signoff sim signoff/monitor_candidate.toml ramp --corner tt --schematic --samples 40``) the release point lay between 1.534 V and 1.572 V, with a sigma of 9.6 mV.

The release lags on a faster ramp, because at cold the natives carry 6 pA (fs_cold) to 20 pA (ss_cold). At 22 V/s it releases at 1.722 V at fs_cold, 1.677 V at ss_cold and 1.653 V at sf_cold, and at 220 V/s at up to 1.965 V (fs_cold), with only the hot corners below 1.6 V. The pump's own start-up is far faster. Unloaded into 10 pF, the extracted pump passes 1.5 V at 4,056 V/s at fs_cold, 5,628 V/s at ss_cold and 5,864 V/s at sf_cold (``signoff sim signoff/datasheet.toml startup_wave --at iload=0``, the slope over 10 us about 1.5 V, 2026-12-24), so fs_cold sets the slowest start-up rate at about 4,000 V/s. A monitor within the quiescent row cannot follow that rate at cold, and the candidate overshoots and releases on the way to the pump's unloaded level. The system bench of the schematic pump with the candidate and 100 nA (``signoff sim signoff/monitor_candidate.toml system --schematic``) released once at ss_cold, sf_cold and fs_cold, at 2.17 V, 2.02 V and 2.11 V, and VPP then held 2.02 V, 1.82 V and 1.87 V. Without the power-on capacitors it released twice at fs_cold, first at 1.38 V while the decision node still lagged VPP.

Before the candidate replaces the monitor, it needs its layout with the native's own layers and well rings, the dropout bench, binding rows of the project's own behind the monitor's stretch rows, the monitor's corners sf_cold and fs_cold, and faults that those rows catch.
