Design review findings
======================

The plan was reviewed once before any design work, by reading and hand calculation. Nine faults came out of it. This table keeps each one with the fix now in the plan and the test or run that covers it in this project. A cover marked "not built yet" names the part of the project that will carry it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The sizing model used 7 steps, the full 400 mV swing and 5 pF per branch, and so predicted 1.8 to 2.4 times the real switch current at ss_cold, 100 nA and 1.6 V. The width it chose was about half of what ss_cold needs.
     - serious
     - The model takes the step count as a parameter (6), scales Vdd by alpha = Cbranch/(Cbranch + Cnode) from the extracted netlist at the corner's passives, and scales the reference conditions by 6/25.
     - The model test model-hand-point, against a hand calculation at Vpp = 1.2 V, and the sizing run of ``doc/model.rst``, checked by ``model/confirm.tcl`` on the schematic pump. The extracted load bench, run at 110 nA at every corner, is compared with the model in ``doc/model.rst`` and by the tests model-vs-extracted-*, which stand as listed misses.
   * - R2
     - With a sinusoidal drive of the same amplitude, a schematic sweep gave 0.52 V at ss_cold against 1.88 V with trapezoidal clocks.
     - serious
     - None to the binding rows, which state a clock. The sine row stays a stretch row at every corner, and the datasheet states the drive of each figure.
     - Not built yet: the sine bench's row in every sign-off run, and the model study.
   * - R3
     - The drift rows could not prove that a run had settled. A pump settling at 1.50 V but started at 1.65 V read 1.613 V with 2.1 mV of drift, and passed.
     - serious
     - The drift rows were dropped. Each bench row starts VPP at its own limit, with inner nodes no higher than their share, so an unsettled run can only read low. The open bench sets its current tolerance below the picoamperes it resolves.
     - The ``bench-start-*`` tests, which read every bench's initial conditions, and the cap_tenth fault, caught by vpp_load from the same start (on the schematic until the pump layout exists). The benches also start each branch with no charge to give (second review, case 2).
   * - R4
     - A DC solution of a stopped stage lands on its metastable point, where all four switches conduct, and reads 6 to 45 times above the latched leakage.
     - moderate
     - The plan made the stopped bench a transient that stops the clocks after pumping. At ss_cold that transient had not latched after 36 cycles and needed some 5,000. The bench is now a DC solution steered by ``.nodeset`` to the latched state, which agrees with a hold of ten million cycles within 0.4%, and prints the difference of a and b of every stage.
     - The tests bench-stopped-latched-* at every corner (every stage more than 50 mV apart, and ileak_na printed only then), and ``bench-leak-hand``, which compares ileak_na at tt with one off PMOS from the extracted sweep.
   * - R5
     - A pump fitted to exactly 100 nA at ss_cold is nearly a current source. The monitor's 10 nA on top pulls VPP below the release point, and the rail cycles while every pump row passes.
     - serious
     - The pump is sized for 1.6 V at 110 nA at every corner. A system bench starts the pump with the monitor and a 100 nA load at ss_cold, and must release once and hold 1.6 V.
     - The monitor's system_releases and system_vpp rows in ``signoff/vpp_monitor.toml``: at ss_cold the extracted pump and monitor release once and hold 1.943 V (``doc/monitor.rst``). The monitor's own binding rows system_releases_weak and system_vpp_weak run the same bench at ss_cold, sf_cold and fs_cold: one release each, and 1.946 V, 1.738 V and 1.733 V after it (``doc/monitor.rst``).
   * - R6
     - Four planted faults could go uncaught: a 2% widening of one finger is within netgen's 1% on the summed width, swapped clocks match, stage 1's deep n-well changes nothing, and a deleted outer ring leaves every other ring closed.
     - moderate
     - Every finger of one switch is widened by 2%, in and out of the stage are swapped, the deep n-well of a stage from 2 to 6 is removed, and the rings check compares the rings found with the list the tile procedures wrote.
     - The faults of ``signoff/xc_pump.toml``, each caught in every sign-off run: switch_width (every finger of M1 widened by 2%, caught by lvs), ports_swapped (in and out swapped inside the stage schematic, caught by lvs of xc_stage), dnw_removed (the deep n-well of stage 3 removed from the pump, caught by lvs) and dnw_removed_vpp (the same, caught by vpp_load), dnw_removed_switch (the switch cell's deep n-well removed, caught by lvs), stage_short (stage 2's output shorted to stage 3's, caught by lvs), and ring_deleted and ring_deleted_pump (a ring erased from the branch array or the chain while the ring list keeps it, caught by the wells and rings check). The rings check compares the rings of the GDS with the ring list that the tile procedures wrote, and asks that every nfet lie in deep n-well.
   * - R7
     - The solver of equation (13) gave false answers at its limits: Ipp = 0 is always a root, an acos argument below -1 was read as no conduction, and a width meeting 112 nA at 1.6 V gave only 99 nA at 0 V.
     - moderate
     - Logarithmic bisection from a floor with a sign check, a conduction angle of pi below -1, zero current only for Vd of zero or less, Voc as Ro times Isc, and a sizing check over the whole curve from 0 V.
     - The solver tests of ``tests/model.test`` at Vd of zero and just above, an acos argument just below and above -1, full conduction at Vpp = 0, an answer just above and below the floor, and Vpp above the open-circuit point. The sizing checks the whole curve from 0 V in steps of 0.1 V. Not built yet: the start-up bench.
   * - R8
     - 174 transients of 30 s each made 87 minutes of one core before DRC, LVS and extraction, against 60 minutes on two cores.
     - serious
     - Ro comes from load steps inside the one load transient, and the plan carries a counted run table of 54 minutes.
     - CI prints each configuration's sign-off run time, and ``study/timing.tcl`` times one run of every bench and condition against its budget (``doc/bench.rst``).
   * - R9
     - With equal widths, the PMOS loses a factor of about 28 against the NMOS from tt to ss_cold and carries almost all of the switch drop, while the NMOS only adds gate load.
     - moderate
     - The two devices are sized separately with their own extracted parameters, and the series pair is solved for its real split.
     - The sizing run prints each device's share of Vd at every corner. On the drawn switch's own parameters the NMOS, not the PMOS, is the weaker device at every corner (63% of Vd at ss_cold). The PMOS is kept at 2 fingers because its reverse leakage decides ff_hot (``doc/model.rst``).

Review of the first layout
--------------------------

The signed-off pump of the first layout was probed by simulation and reading. Three of its findings concern how the benches measure, and are kept here with the test or run that now covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - The load bench at ss_cold, started at 1.600 V, read 1.626 V after one cycle and 1.701 V after 100 while the inner stage outputs fell by 130 mV to 160 mV. The output time constant there is about 400 cycles, so a pump that settles just under 1.6 V could still read above it.
     - serious
     - Every binding row is backed by a held-output row of the project's own. VPP is held at the limit by a source, every inner node starts from the level that a long run recorded less a margin, and the current delivered over a window in which no inner node falls, less any charge given up, must be at least the load.
     - The rows held_load, held_open_200mv and held_load_mc of ``signoff/xc_pump.toml`` at every corner, and ``tests/held.test``: a node falling just past the limit, a current just below the load, a missing or garbled printout, and a start 20 mV above the recorded levels at ss_cold and 200 mV, which is refused. The benches' start itself was found to hold charge under ``uic`` (see ``doc/bench.rst``) and is checked by ``bench-start-simulated``.
   * - R11
     - sf at -20 C with low passives read 1.474 V at 100 nA on the extracted pump, still falling, and its 40 mismatch samples 1.454 V to 1.497 V.
     - serious
     - The PMOS, which the kit makes slowest at sf, carried 97% to 99% of the switch drop there. The switch was redrawn with 4 PMOS fingers in place of 2, sized against ff_hot, where a wider PMOS leaks back more. sf_cold then holds every row and is a corner of ``signoff/xc_pump.toml``.
     - Every row at sf_cold in every sign-off run, and ``make crossings`` with its table in ``doc/crossings.rst`` for the other crossings.
   * - R12
     - Ro at ss_cold (19.9 MOhm) was the slope of VPP while the pump delivered about 120 nA between 1.65 V and 1.70 V, while the sweep put 100 nA near 1.82 V.
     - moderate
     - Ro comes from two held points on either side of 100 nA, recorded by ``make warm``, and is printed by the load row. The sweep's Ro times Isc is named the linear intercept (``voc_intercept``).
     - The row ro_points (both points settled and on either side of 100 nA) in every sign-off run, and the test ``bench-ro-second-sim``, which compares Ro at tt with the sweep's chord within a factor of 1.3.
   * - R13
     - The 40 mismatch samples ran only at tt, 0.69 V above the limit, while ss_cold had the least margin.
     - moderate
     - A Monte Carlo row of the project's own, held_load_mc, runs 40 samples on the held bench at the signed-off corner with the least margin, VPP held at 1.5 V. That was ss_cold until sf_cold joined the configuration, then sf_cold (154.5 nA against 185.8 nA at ss_cold, warm runs of 2026-12-24), and is fs_cold since fs_cold joined it (131.2 nA delivered against 153.8 nA at sf_cold, make warm, 2026-12-24). The locked row stays at tt on the load bench.
     - The row held_load_mc in every sign-off run.

Second review
-------------

A second review of the plan, also by reading, raised two more cases. Each was checked by the shortest simulation that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Result
     - Fix or state
   * - 1
     - The monitor runs from VPP and is built from 1.8 V devices, while nothing limits VPP away from ss_cold, so its devices could sit above their 1.95 V maximum in use while every monitor row passes.
     - Held. The open bench at 400 mV and tt reads 2.27 V and still rising, and the load bench at 100 nA reads 2.22 V (schematic, 2026-12-23).
     - Fixed. Every monitor device is a 5 V device, and the monitor's stress bench checks every device against its rating with VPP at 2.4 V (``doc/monitor.rst``). The datasheet gives the greatest unloaded VPP.
   * - 2
     - Branches started at the levels their clocks give hold charge ready to deliver, so the last stage can lift VPP above a limit that the pump does not sustain, and an open-circuit row can pass on it.
     - Held. At ss_cold and 200 mV the open bench read 0.746 V from that start and 0.727 V from a start with no charge to give, after the same 100 cycles.
     - Fixed. Every bench starts each branch with no charge to give (``doc/bench.rst``), and the ``bench-start-*`` tests check it.

Review of the signed-off pumps
------------------------------

A third review measured the signed-off project and read the plan for the later pumps. Its finding on the run budget is built, the dropout bench of D2 is built and run, with the monitor missing it, D3 is built with the 13.56 MHz variant's search, and D5 is built in part; D1 belongs to the later pumps and is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D2
     - The monitor cannot react to a dropout at cold. When the link drops, 100 nA on 10 pF takes VPP down at 10 V/ms, past the take-off point in about 15 us from fs_cold's 1.65 V, while the detector lags about 0.5 ms at fs at -20 C; after a short dropout the rail can come back without the power-on hold.
     - serious
     - A dropout bench at every corner of the monitor's configuration: the clocks stopped for a stated count of cycles and restarted, with 100 nA and 10 pF; the load comes off before VPP falls a stated amount below the falling point, and is released exactly once after. The detector keeps a least bias at cold within its quiescent row.
     - Held, not fixed. ``bench/dropout.sp``, run by ``make monitor-dropout`` at the monitor's five corners outside CI, with its readings tested on stand-ins (``monitor-dropout-*``). On the extracted monitor the load comes off 0.38 V to 0.77 V below the falling point and is released again within 3.1 us of the restart at 0.74 V to 1.05 V, at every corner; the analysis and five attempts are in VPP monitor, Dropout, and the miss stands in ``signoff/pending``. No row reads the bench until the monitor holds it.
   * - D4
     - The run budget does not close with the later work. The pump's sign-off took about 260 s of one core per corner, the peer 713 s and the monitor 199 s, and CI 1,175 s to 1,237 s on two cores with one configuration at a time; four more pump configurations, a peer and fs_cold add about 52 minutes on two cores.
     - serious
     - ``make test`` runs the peer's configuration beside the tests, one core each, and then every other configuration alone, which signoff spreads over both cores, and prints each one's run and processor time; ``make signoff`` runs them one at a time. A configuration joins CI only after a measured run, with its share written in the run budget.
     - The tests ``ci-signoff-one-at-a-time``, ``ci-test-beside`` and ``ci-signoff-timed``, and the measured clean-clone CI runs in Benches, Run budget (828 s for commit e9c3abe).
   * - D5
     - Fixed-geometry fault patches do not fit a pump of another stage count or switch: dnw_removed erases a box in stage 3, stage_short joins n2 to n3 at a fixed height, switch_width edits ``mag/xc_switch.mag``, and at N = 2 there is no stage 3.
     - serious
     - The switch cell and the faults become parameters of the parameterised pump, built with the 13.56 MHz variant and wrapped by the generator, whose tests plant the faults at N = 2 and at an odd N. A stage count below 2 is refused with a clear message.
     - In part. Each cross-coupled pump's stage count, branch array and cells are parameters in ``layout/pumps.tcl``, from which its layout is tiled and its schematics, decks and held-bench entry are written; the switch's generator draws the cell that a pump names from its own sizes file, from which its schematic is written too (13.56 MHz variant page, What is built). dnw_removed (and dnw_removed_vpp) and stage_short place their box and strap from ``stage_geometry`` of the pump's own switch and branch cells; the variant's configuration plants cap_tenth and dnw_removed. A stage count below 2 is refused (``variant-parameters-one-stage``). Not built yet: switch_width and dnw_removed_switch still edit the drawn switch's files, the patches still name stage 3, and the stage-count generator, whose tests are to plant the faults at N = 2 and at an odd N, is later work.
   * - D3
     - A least-area pick on the schematic leaves no margin for extraction: at cold the extracted pump delivered 16% to 17% less than the schematic.
     - serious
     - Generated schematics carry the drain and source areas and perimeters and an estimate of wiring capacitance, and a pick keeps a margin over the measured loss from schematic to extracted pump at every corner.
     - Built for the 13.56 MHz search (``study/variant.tcl``): its schematics carry the drawn switch's drain and source areas and perimeters and a wiring estimate read off the extracted pump, and calibration runs of the drawn pump at 1 MHz against its extracted held rows measure the loss at the three cold corners (0.2% at most); a candidate holds when its least current less that loss is 10% over the load. Tested by the ``variant-*`` tests (a current just past the need, the least corner and the greatest loss in either order, missing and garbled printouts). The stage-count generator is to use the same schematic writer.

Review of the run budget, the monitor's dropout and the peer
-------------------------------------------------------------

A fourth review measured the landed project and read the changed plan. Its finding E1 on the run budget is built; E2 and E5 belong to the monitor's dropout work, and E3 and E4 to the later pumps, and are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The run budget cannot close as written. The peer's held run at 200 mV still needs 20,000 cycles (a node falls 8.4 uV after 400 cycles against 2.0 uV, from an odd-even mode of the chain), and shares scaled by stage count give 5,867 s of the 6,000 s with the 360 mV pump at eight stages, with no margin for the 70% spread of processor time seen between CI runs.
     - serious
     - Shares counted as runs times the measured time of one run, the sum kept 10% under 60 minutes on two cores, a configuration joining CI only while the measured sum fits, and the peer's start or judging rule made independent of that mode.
     - Built. Each configuration was measured alone on one core before and after the cut, and ``tclsh study/timing.tcl`` gives its processor time by bench against its share (Benches, Run budget). The odd-even mode was found to come from ngspice's default relative tolerance, which each new run of the Dickson chain drives, not from the start's margin; the peer's runs at 200 mV take 1e-4 and last 200 cycles, and its figure is shown beside the 20,000-cycle run's at every corner (Dickson peer, Held rows of the peer). Held runs of both pumps are two windows, the start-up run stops at its crossing, and the peer's load and open runs start from recorded points.
   * - Documents
     - Five statements were false or left out a condition: stopped leakage, the variant's readings, clock drive, vload before release, load decoupling.
     - moderate
     - Corrected in words.
     - The datasheet and the monitor and variant pages.
