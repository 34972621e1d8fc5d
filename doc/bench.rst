Benches
=======

Every bench of the pump is an ngspice deck in ``bench/`` that instantiates ``xc_pump`` by name, drives CLK and CLKB from ``{vdd}`` and prints its figures as ``name = number``. ``signoff`` supplies the models, the corner and the parameters, and judges the rows of the specification. Every length in a deck is a count of clock cycles of 1 us.

The clocks are trapezoids of plus and minus Vdd/2 about vss at 1 MHz with 20 ns edges, CLKB the complement of CLK, except where a row asks for sines of the same amplitude. Both drives are in one included file, ``bench/clocks.spice``. It takes the frequency as the parameter ``freq`` (1 MHz unless a row, ``--at freq=F`` or the held driver sets it after the include, since ngspice takes the last ``.param`` of a name), with the period its inverse and each edge 2% of the period, and every length in a bench is a count of periods. The held driver, ``bench/held.tcl``, sets the run's parameters after the deck's body for the same reason, and takes the period of its fall limit from the frequency. At 1 MHz the figures do not move: the load row at tt read 2.17473 V with Ro 0.525958 MOhm after the change (``signoff sim signoff/xc_pump.toml load --corner tt --at vstart=1.6``, 2026-12-25), the Ro that the clean-clone CI of 5e01b0e printed before it. The test ``bench-clocks-frequency`` runs the include at 13.56 MHz and checks its period (73.746 ns) and the time of its rising edge through 40% of the swing (0.590 ns) against the hand calculation, and ``held-params-after-body`` and ``held-freq-*`` check the order of the parameters and a garbled frequency. Each pump's ladder start, described below, is written once, in ``bench/ladder_xc_pump.spice`` and ``bench/ladder_sd_pump.spice``, and the charge count of every held run and of the sweep once, in ``bench/count.spice``.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it does
     - Figures
     - Cycles
   * - ``held.sp``
     - VPP held at vstart by a source, every inner node started from its recorded level less the margin; the charge into the source is counted over the last cycles of the run
     - inet_na (delivered less the load and less any charge given up), delivered_na, release_na, fall_uv and the fall of every inner node
     - 80, window 40 (at 200 mV and below: 200, window 100)
   * - ``load.sp``
     - a sink of 100 nA and 10 pF on vpp, VPP started at vstart and the inner nodes at their recorded levels less the margin; then two held runs either side of 100 nA
     - vpp, drift_mv, q_clk_pc and q_clkb_pc (charge each clock gives out per cycle over 20 cycles at the end), p_drive_nw (their sum times the swing times the frequency), ro_mohm, ro_valid
     - 100, and two held runs
   * - ``open.sp``
     - 10 pF on vpp and no load, started as the load bench
     - vpp, drift_mv
     - 100
   * - ``sine.sp``
     - as the load bench, with sinusoidal CLK and CLKB, started from the levels recorded under the sine
     - vpp, drift_mv
     - 100
   * - ``sweep.sp``
     - VPP forced up 10 levels from 0 V to 2.2 V, 60 cycles each, charge into the source counted over the last 10 of each
     - isc_na, ro_mohm (1.5 V to 1.7 V), ro_top_mohm (2.0 V to 2.2 V), voc_intercept, and a ``point`` line per level
     - 600
   * - ``stopped.sp``
     - VPP held at 1.6 V, both clocks at 0 V, the DC solution steered to the latched state of every stage
     - ileak_na, latch_mv (stage 6), least_latch_mv (every stage)
     - none (DC)
   * - ``startup.sp``
     - every node at 0 V, 100 nA load on 10 pF, first crossing of 1.5 V; the run stops once VPP passes 1.52 V
     - t_rise_us
     - at most 500

The held, load, open and sine benches are run by ``bench/held.tcl``, which ``signoff`` calls as the command of each bench. It writes the start of the run, assembles the deck with the kit header and the netlist that signoff gives it, runs ngspice, judges a held run and prints the figures. Each job has its own file beside it: ``bench/deck.tcl`` assembles decks (shared with ``bench/stress.tcl``), ``bench/pumps.tcl`` holds each pump's inner nodes, ``bench/levels.tcl`` reads and writes recorded levels and starts, ``bench/judge.tcl`` judges a held run, ``bench/ro.tcl`` takes the two output-resistance points and ``bench/warm.tcl`` holds the warm search. Its ``ladder`` mode runs the held deck from the pump's ladder rather than from recorded levels, and is what the model study and the peer study run at each of their held levels.

Held output
-----------

A bench that lets VPP move can read what its start put there rather than what the pump sustains. Started at 1.600 V at ss_cold, the first layout's load bench read 1.626 V after one cycle and 1.701 V after 100, while the inner stage outputs fell by 130 mV to 160 mV, and the output time constant there is about 400 cycles. Every binding row is therefore backed by a held-output row of the project's own:

.. list-table::
   :header-rows: 1

   * - Row
     - Backs
     - Condition
     - Limit
   * - held_load
     - vpp_load
     - VPP held at 1.6 V, 400 mV, every corner
     - inet_na at least 0 against a 100 nA load
   * - held_open_200mv
     - vpp_open_200mv
     - VPP held at 0.7 V, 200 mV, every corner
     - inet_na at least 0 with no load
   * - held_load_mc
     - vpp_load_mc
     - VPP held at 1.5 V, 400 mV, 40 mismatch samples at fs_cold
     - inet_na at least 0 against a 100 nA load
   * - held_open_50mv (stretch)
     - vpp_open_50mv
     - VPP held at 0.1 V, 50 mV, every corner
     - inet_na at least 0 with no load
   * - held_load_sine (stretch)
     - vpp_load_sine
     - VPP held at 1.6 V, sinusoidal drive of 400 mV, every corner
     - inet_na at least 0 against a 100 nA load

A held run is two windows, and is judged over the second. The first lets the start's margin settle. A window is 40 cycles at 400 mV and 100 cycles at 200 mV and below. A row may lengthen the first window with ``cycles`` in its at-table, the run's whole count of cycles, never the judged window; a count short of two windows, or not a whole number, is refused (tests ``held-row-counts-*``). The 13.56 MHz variant's Monte Carlo samples run 600 cycles and its held open row at 200 mV 400 (13.56 MHz variant, Sign-off). The run's tolerances go into its start file: an absolute current tolerance of 1e-16 A at 200 mV and below, where the switches carry picoamperes at ss_cold, and 1e-14 A at 400 mV, where they carry tens of nanoamperes (at fs_cold and 1.6 V it gave the delivered current of the 1e-16 run to seven digits in 17% less time). The Dickson peer's held runs at 200 mV and below take ngspice's relative tolerance at 1e-4 in place of the default 1e-3, because at the default every new run of its chain drives a slow mode at ss_cold (see the peer page). Each inner node (the five stage outputs and the twelve branch nodes) is read at the same phase of the clock, half an edge (a hundredth of the period) before the start of a cycle, at both ends of the window. A node falls when its fall, on the whole inner capacitance of 66 pF (12 branches of 5.13 pF and about 0.3 pF of switch and wiring on each), gives up more charge per cycle than a tenth of the judged current: the load, or the delivered current where there is no load. Against 100 nA over 40 cycles that limit is a fall of 6.1 mV. A run with any falling node fails, and prints why. The greatest fall of any node, on the same 66 pF, is also taken off the delivered current, so inet_na is the delivered current less the load and less every charge that the nodes could have given up. A run that is still rising reads low, never high.

Recorded levels
---------------

At ss_cold and 200 mV the inner nodes settle over some 10,000 cycles, so a held run in CI could not start from guessed levels. ``make warm`` runs ``study/warm.tcl``, which runs the ``warm`` bench through ``signoff sim`` at every corner of the configuration for every held condition. The warm bench solves for the periodic state, the levels that one cycle maps onto themselves. A first run of 1,000 cycles (2,000 at 200 mV and below) from the ladder start brings the nodes near it. Each round then runs one held window (50 cycles, 100 at 200 mV and below) from the levels, and the levels are settled once no inner node moves, up or down, by more than half the held run's fall limit over that window, taken at the delivered current or at the 100 nA load where that is less. Until then a Newton step moves the levels. The window's sensitivity to each node is taken from a run with that node raised by 0.2% of the clock amplitude, and the step solves (I - J) d = y - x, where x are the levels at the start of the window and y those at its end, cut so that no node moves by more than a quarter of the amplitude. Because every node is judged in both directions, a second mode that moves the other way keeps the rounds going (the tests warm-settle-two-modes and warm-settle-two-modes-unsolved run a stand-in with two such modes). After eight rounds the last levels are kept, the file notes the condition as not settled with its greatest move, and the held run that starts from them judges whether its nodes still fall. The earlier warm bench ran rounds of 1,000 cycles and stopped on an estimate of what was left, taken from the largest change alone, and it called the Dickson peer settled at ss_cold and 200 mV while its odd and even nodes still moved apart. For the output resistance, the warm bench also finds the held level that delivers 100 nA and records the levels 50 mV either side of it.

The levels are written to ``netlist/xc_pump.warm`` with the digest of the extracted netlist that they were made from, and the test ``held-warm-netlist`` fails when the pump's netlist has changed since. Run ``make warm`` again after any change to the pump or the benches, and commit the file.

The file now held comes from ``make warm`` on 2026-12-24, which ran its 10 conditions at their corners in 13 minutes of wall time on eight cores and 5,016 s of processor time (the earlier warm bench took about an hour). Of its 83 settles, 68 were settled at the first window and all the rest but one within one to four Newton steps. At sf_cold and 50 mV, where the pump delivers under 1 pA, the steps left the nodes moving by 457 uV to 883 uV per window after eight rounds, and the file notes it. ``make warm-peer`` on the same day took 4 minutes 50 s and 338 s of processor time, and settled both conditions at every corner. ``make warm`` prints its processor time beside the figure recorded in the file it replaces.

Every bench that starts from the recorded levels starts each inner node 0.25% of the clock amplitude below its level (1 mV at 400 mV, 0.5 mV at 200 mV), so that mismatch or a small error of the record cannot leave a node with charge to give. The load, open and sine rows start there too, with VPP at vstart, so that no stored charge can lift VPP.

Starting under uic
------------------

The first benches started each branch with no charge to give: the branch whose clock starts high at its stage output, and the other a full swing below. Under ``uic``, however, ngspice starts a capacitor at the difference of the ``.ic`` levels of its two nodes and counts a node without one as 0 V. The clock nodes had none, so at the first time point every branch moved by the level of its clock, and the branch on the high clock started half a swing above its stage output, with charge to give. ``bench/clocks.spice`` now gives the clock nodes their own first levels, and the test ``bench-start-simulated`` runs the ladder on a stand-in pump of capacitors and checks every branch at its intended level. With the start mended, the first layout's open bench at ss_cold and 200 mV read 0.6995 V after 100 cycles, where it had read 0.725 V.

Figures
-------

The figures below come from one ``signoff run signoff/xc_pump.toml`` on the extracted pump of the drawn switch (8 NMOS and 4 PMOS fingers), on 2026-12-25 at commit 265ac47's benches (held runs of two windows), with the levels of the Newton settle of 2026-12-24. It ended in SIGNOFF PASS after 928 s on one core, with 894 s of user and 29 s of system processor time (``/usr/bin/time`` around the run, ``taskset -c 0``). The load, open, sine, stopped and start-up figures are those of the run of 2026-12-24, which read the same to every printed digit, and the held and output-resistance figures moved as the table of the section Run budget gives. The sweep chord at fs_cold comes from the sweep that ``make datasheet`` ran on 2026-12-24, and the others from the sweeps of the output-resistance section below. At fs_cold no stage latches with the clocks stopped, so the stopped bench gives no figure there (see below the table). Two figures of the table are those of the sign-off run of commit 43b6fd5 (2026-12-25, 12:11), whose benches solve with KLU in place of Sparse: held_open_200mv at ss_cold read 0.3242 nA before and 0.3231 nA after, and the start-up time at fs_cold 350.55 us and 351.04 us. Every other figure of the table read the same to the digits printed, the Monte Carlo rows to every digit of the run (section Run budget).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_cold
   * - load.vpp at 100 nA (V)
     - 2.175
     - 1.775
     - 1.698
     - 1.681
     - 1.648
   * - held_load, margin at 1.6 V (nA)
     - 713.0
     - 67.9
     - 360.6
     - 30.1
     - 15.2
   * - open.vpp at 200 mV (V)
     - 0.746
     - 0.703
     - 1.054
     - 0.703
     - 0.701
   * - held_open_200mv, margin at 0.7 V (nA)
     - 11.58
     - 0.323
     - 170.9
     - 0.322
     - 0.238
   * - load.ro_mohm at 100 nA (MOhm)
     - 0.524
     - 4.05
     - 0.205
     - 4.80
     - 7.06
   * - sweep chord about 100 nA (MOhm)
     - 0.562
     - 4.17
     - 0.221
     - 4.76
     - 7.71
   * - open.vpp at 50 mV (V)
     - 0.1004
     - 0.09999
     - 0.1058
     - 0.1000
     - 0.09993
   * - held_open_50mv, margin at 0.1 V (nA)
     - 0.0889
     - 0.0012
     - 1.127
     - refused
     - 0.0009
   * - sine.vpp at 100 nA (V)
     - 1.875
     - 1.371
     - 1.453
     - 1.310
     - 1.296
   * - held_load_sine, margin at 1.6 V (nA)
     - 209.6
     - -60.4
     - -393.2
     - -71.9
     - -89.9
   * - stopped.ileak_na (nA)
     - 9.03
     - 0.0061
     - 1094
     - 0.0056
     - not latched
   * - stopped.least_latch_mv (mV)
     - 263.0
     - 265.3
     - 53.8
     - 263.6
     - 0.0003
   * - startup.t_rise_us (us)
     - 44.0
     - 233.6
     - 30.0
     - 213.3
     - 351.0

The held Monte Carlo row at fs_cold gave a least margin of 28.8 nA over its 40 samples (29.0 nA with held runs of 200 cycles), and the locked Monte Carlo row at tt a least VPP of 2.1727 V.

The held bench counts the delivered charge on a capacitor of 1 fF fed by a current-controlled source, and reads the count at the two ends of its window, which fall at the start of a cycle. The capacitor is integrated by the same rule as the pump's own charges, so the count is exact whatever steps ngspice takes. The first held bench averaged the source current with ``meas``, which is not exact, because the first step after each clock edge is a backward Euler step that the trapezoidal sum of ``meas`` does not match. On a stand-in pump that feeds 2 pA into VPP beside 1 pF of clock coupling, the average read -2,148 pA where the count gives 2.000 pA (the test ``held-deck-count``, which runs the deck on that stand-in with both drives). On the extracted pump the average read high by up to 14 nA at 400 mV (ff_hot) and by about 0.09 nA at 200 mV. Every held row still passed with the average, and passes with the count. The figures of the warm runs quoted elsewhere (the delivered currents at 1.6 V in ``doc/crossings.rst`` and ``doc/model.rst``) were read with the average.

The count is one included file, ``bench/count.spice``, which the held deck, the sweeps of both pumps and the model's confirmation (``model/confirm.tcl``) include. The sweeps averaged each level's current with ``meas`` until 2026-12-24, and on a stand-in pump that feeds 2 nA into VPP beside 1 pF of clock coupling the average read -8.9 nA. With the count the sweep reads the 2 nA within 1% (the test ``bench-sweep-count``). The figures that moved are below: each sweep was run once with the deck before the change and once with the count, ``signoff sim signoff/xc_pump.toml sweep --corner CORNER`` and its ``sd_pump`` twin on the same extracted pumps, on 2026-12-24.

.. list-table::
   :header-rows: 1

   * - Sweep figure
     - tt, old / new
     - ss_cold, old / new
     - ff_hot, old / new
     - sf_cold, old / new
   * - xc_pump isc_na (nA)
     - 1456.6 / 1451.0
     - 456.07 / 455.29
     - 2091.1 / 2088.6
     - 581.59 / 580.62
   * - xc_pump ro_mohm, 1.5 V to 1.7 V (MOhm)
     - 1.7081 / 1.6941
     - 9.7775 / 9.7874
     - 0.25546 / 0.25303
     - 5.4145 / 5.4224
   * - xc_pump ro_top_mohm, 2.0 V to 2.2 V (MOhm)
     - 0.5634 / 0.56219
     - 3.2188 / 3.2192
     - 0.27323 / 0.27079
     - 5.3084 / 5.3172
   * - xc_pump voc_intercept (V)
     - 2.488 / 2.4582
     - 4.4592 / 4.4561
     - 0.5342 / 0.52846
     - 3.149 / 3.1483
   * - xc_pump chord about 100 nA (MOhm)
     - 0.563 / 0.562
     - 4.16 / 4.17
     - 0.224 / 0.221
     - 4.76 / 4.76
   * - xc_pump point at 2.2 V (nA)
     - 60.61 / 54.81
     - 15.91 / 15.36
     - -2218 / -2254
     - 0.342 / -0.105
   * - sd_pump isc_na (nA)
     - 206.44 / 205.95
     - 13.90 / 13.27
     - 824.61 / 824.17
     - not a corner of the peer
   * - sd_pump ro_mohm (MOhm)
     - 2.2338 / 2.1989
     - 8.383 / 11.122
     - 1.4805 / 1.4829
     - not a corner of the peer

Every point of the pump's sweep fell, since the average had read high: by 0.45 nA to 1.0 nA at ss_cold and sf_cold, by 3.6 nA to 5.8 nA at tt and by 2.6 nA to 36 nA at ff_hot. That is under 1.4% of the point's current up to 2.0 V (2.8% at ff_hot and 1.6 V), and more only near the level where the pump stops delivering (at 2.2 V, 9.6% at tt). The points are in ``veriloga/extracted_sweep.txt``, copied from the new runs. The chord at sf_cold in the figures table above had read 4.74 MOhm, which the points of the old deck do not give (they give 4.76 MOhm); the run that gave 4.74 MOhm is not recorded. The Dickson's sweep at ss_cold moved the most: with the average its points read 6.81 nA at 0.1 V, 1.80 nA at 0.15 V and -0.30 nA to -2.29 nA from 0.2 V up, not falling in order, while the count gives 5.86 nA, 3.76 nA, 2.24 nA and then a steady fall to 0.059 nA at 0.4 V and -0.013 nA at 0.6 V. Its Ro chord therefore moved from 8.38 MOhm to 11.1 MOhm. The sweep's figures are measured rows with no limit, so no verdict changed. One line of the datasheet moved with them: the greatest sweep level with current delivered at sf_cold fell from "at least 2.2" to 2.0 V, because the point at 2.2 V reads -0.105 nA with the count where the average read 0.342 nA. The sweep holds each level for only 60 cycles after the level below, so a point this close to the unloaded level reads low, and the open-circuit run, which reaches 2.244 V at sf_cold after 2,000 cycles, is the figure to use there. ``make datasheet`` was run again from the sign-off run of 2026-12-24 18:35, and every other figure of its tables is unchanged.

The model's confirmation (``make confirm``, the schematic pump held at 1.6 V for 1,000 cycles, the current over the last 100) counts the same way since 2026-12-24. Its trials read, with the average and then with the count (run of 2026-12-24 18:58):

.. list-table::
   :header-rows: 1

   * - Fingers (NMOS, PMOS)
     - sf_cold (nA)
     - fs_cold (nA)
     - ss_cold (nA)
     - ff_hot (nA)
   * - 8, 2
     - 87.4 / 87.4
     -
     -
     - 604.2 / 602.1
   * - 8, 3
     - 122.3 / 122.5
     -
     -
     - 513.8 / 516.4
   * - 8, 4
     - 152.2 / 152.4
     - 147.6 / 142.8
     - 197.0 / 197.1
     - 477.7 / 482.3
   * - 8, 6
     - 199.2 / 199.5
     -
     -
     - 418.1 / 423.9
   * - 6, 4
     - 171.7 / 171.9
     - 131.0 / 127.7
     - 184.0 / 184.1
     -
   * - 10, 4
     - 134.2 / 134.3
     -
     -
     - 290.9 / 293.5

At ff_hot_high the drawn switch read 828 nA with the average and 834.8 nA with the count. The two readings differ by up to 4.8 nA (fs_cold, 8 and 4 fingers), in either direction, and the order of the trials at each corner is unchanged, so the choice of the drawn size stands.

The output resistance is taken from two held points 50 mV either side of the level that delivers 100 nA, which the warm bench of ``make warm`` on 2026-12-24 found at 2.177 V (tt), 1.939 V (ss_cold), 1.682 V (ff_hot), 1.741 V (sf_cold) and 1.708 V (fs_cold). The sweep chord in the table is taken between the two levels of the extracted sweep that enclose the same 100 nA (2.0 V and 2.2 V at tt, 1.8 V and 2.0 V at ss_cold, 1.6 V and 1.7 V at ff_hot, 1.7 V and 1.8 V at sf_cold, 1.6 V and 1.7 V at fs_cold), from the ``sweep`` runs of ``signoff sim`` on 2026-12-24 copied into ``veriloga/extracted_sweep.txt``, and at fs_cold from the sweep of ``make datasheet`` (103.6 nA at 1.6 V, 90.6 nA at 1.7 V). The two agree within 10% at every corner (7.06 MOhm against 7.71 MOhm at fs_cold). The test ``bench-ro-second-sim`` repeats the comparison at tt within a factor of 1.3. Where the sweep prints voc_intercept, it is the linear intercept of the reference's method, Ro times Isc, and not the level at which the pump stops delivering.

The 50 mV figure of the open bench is still the start read back. At ss_cold and sf_cold the warm bench stopped after 30 rounds without settling, so the recorded levels there lie below the settled ones, and the open bench at ss_cold drifts by -0.003 mV over its run from 0.1 V. The held row is the figure to trust: the pump delivers a positive current into 0.1 V at every corner, and since its start lies below the settled levels, that current reads low.

The stopped bench reaches the latched state at tt, ss_cold, ff_hot and sf_cold, with at least 53.8 mV between the branch nodes of every stage. At ff_hot the latch is the weakest, and the off PMOS, at a gate drive of about 0 V, leaks 1.09 uA. At fs_cold a stopped stage has no latched state at all (``doc/crossings.rst``): the bench then prints no leakage, and the unlatched pump fails the leakage row (xc_pump datasheet, What is not met).

Drive power
-----------

The load bench counts the charge that each clock gives out, on a capacitor of 1 fF fed by the positive part of the clock source's current, as ``bench/count.spice`` counts a held run, and reads it over 20 cycles that start and end a quarter of a period after a cycle's start, away from every edge. A driver that swings a clock from a supply of the clock's swing draws that charge from its supply, so the drive power is the charge of both clocks per cycle times the swing times the frequency. The tests ``bench-drive-hand``, ``bench-drive-sides`` and ``bench-drive-frequency`` run the load bench on stand-in pumps of capacitors alone: 10 pF on each clock gives 4 pC and 3,200 nW at 1 MHz, as C V and 2 C V2 f give by hand, unequal capacitors are read each on its own side in both orders, and 1 pF at 13.56 MHz gives 0.4 pC and 4,339 nW.

On the extracted pump, with 100 nA on 10 pF and VPP started at 1.6 V from the levels recorded at 1 MHz (``signoff sim signoff/xc_pump.toml load --corner C --at vstart=1.6 --at freq=F --at ro=0``, 2026-12-25):

.. list-table::
   :header-rows: 1

   * - Corner
     - q_clk at 1 MHz (pC)
     - drive at 1 MHz (nW)
     - q_clk at 13.56 MHz (pC)
     - drive at 13.56 MHz (nW)
   * - tt
     - 1.401
     - 1,121
     - 1.187
     - 12,876
   * - ss_cold
     - 1.265
     - 1,012
     - 0.929
     - 10,077
   * - ff_hot
     - 5.867
     - 4,693
     - 1.665
     - 18,069
   * - sf_cold
     - 1.234
     - 988
     - 0.946
     - 10,264
   * - fs_cold
     - 1.480
     - 1,184
     - 0.989
     - 10,727

CLKB gave out the same charge as CLK within 0.1% at every run. A hand calculation at tt from the extracted capacitances and the model's coupling: each of the six branches on CLK passes half of the 100 nA each cycle, 6 x 100 nA / (2 x 1 MHz) = 0.30 pC; each branch's capacitor of 5.13 pF takes Cbranch (1 - alpha) V = 5.13 pF x 0.056 x 0.4 V = 0.114 pC at the rising edge for the capacitance on its top plate (alpha 0.944 at tt, Switch model and sizing), 0.686 pC for the six; CLK's own capacitance to vss in the extracted netlist, 504 fF, takes 0.202 pC; and its 85 fF to the net ``net_n8_5_n6_m2`` at most 0.034 pC. That sums to 1.22 pC at 1 MHz, against 1.401 pC simulated, and to 0.944 pC at 13.56 MHz, where the transfer share falls to 0.022 pC, against 1.187 pC: the hand calculation reads 13% and 20% low, and the 0.18 pC to 0.24 pC that it leaves out was not traced. At ff_hot the charge is four times that of tt at 1 MHz, where the off PMOS of each latch conducts back from the higher node (Switch model and sizing); at 13.56 MHz each cycle is shorter and that share falls. At 13.56 MHz the drive is 10 uW to 18 uW, ten times that at 1 MHz, because the charge of the capacitance on the clocks and on the top plates stays while the frequency grows. These runs started at 13.56 MHz from the levels recorded at 1 MHz, so they show the drive, not a signed-off level: the load bench read 1.973 V at tt, 1.631 V at ss_cold, 2.131 V at ff_hot, 1.618 V at sf_cold and 1.632 V at fs_cold after 100 cycles, each still rising, and no held run was made at 13.56 MHz.

The 13.56 MHz variant (``xc_pump_13m56``, a switch of 6 NMOS and 4 PMOS fingers) from its own levels recorded at 13.56 MHz (load bench of the sign-off run ``signoff run signoff/xc_pump_13m56.toml`` that passed, 2026-12-25, 14:53): each clock gave out 1.054 pC a cycle at tt, 0.806 pC at ss_cold, 1.569 pC at ff_hot, 0.819 pC at sf_cold and 0.865 pC at fs_cold, and the drive was 11,439 nW, 8,748 nW, 17,029 nW, 8,890 nW and 9,385 nW. The same hand calculation at tt from the variant's extracted capacitances: the transfer share 6 x 100 nA / (2 x 13.56 MHz) = 0.022 pC; alpha from the model's rule (Switch model and sizing), a node capacitance of 48.1 fF of wiring and 254.3 fF of devices scaled by the summed switch width, 100 um against 120 um, 260.0 fF, so alpha = 5.128 / (5.128 + 0.260) = 0.952 and the six branches take 6 x 5.128 pF x 0.048 x 0.4 V = 0.594 pC; CLK's 504 fF to vss in the variant's extracted netlist 0.202 pC; and its 85 fF to ``net_n8_5_n6_m2`` at most 0.034 pC. That sums to 0.852 pC against 1.054 pC simulated, 19% low, as the hand calculation of the six-stage pump at 13.56 MHz read 20% low (0.944 pC against 1.187 pC); the untraced part is 0.20 pC here and 0.24 pC there, and the narrower switch takes 0.092 pC off by hand and 0.133 pC in the benches.

Run budget
----------

CI must end within 60 minutes on a two-core machine, kept 10% under because the processor time of unchanged benches moves with the machine's load. ``make test`` runs the tests beside the peer's configuration, one core each, then every other configuration alone over both cores, so that both cores stay busy and no configuration shares a core with another run, and prints each configuration's run and processor time (the arrangement of the second cut, below). Each configuration has a share of one core, counted as runs times the measured time of one run, with DRC, LVS, extraction and the planted faults:

.. list-table::
   :header-rows: 1

   * - Configuration
     - Share (s)
     - Before the cut (s)
     - After the cut (s)
   * - ``signoff/xc_pump.toml``, five corners
     - 800
     - 1,202
     - 923
   * - ``signoff/sd_pump.toml``
     - 400
     - 1,401
     - 174
   * - ``signoff/vpp_monitor.toml``
     - 400
     - 339
     - 339 (benches unchanged)

Each figure is the processor time, user and system, that ``/usr/bin/time`` gave for ``taskset -c 0 signoff run signoff/NAME.toml -j 1``: before the cut at commit a2fadcb, one configuration at a time with nothing else running (2026-12-25, 06:42 to 08:12), and after it at commit 265ac47, the pump with the peer's run on a second core for its first three minutes and the peer with the pump beside it. The host is a virtual machine whose speed moved during the day: the unchanged load deck of the locked Monte Carlo row ran in 3.8 s at 08:12 and in 4.1 s to 5.7 s at 09:50, so figures taken hours apart differ by up to about 20%. ``tclsh study/timing.tcl -config NAME [-dir RUNS] [-total SECONDS]`` gives a configuration's processor time by bench: it runs each run's decks again alone under ``/usr/bin/time``, once for every corner and for the first five samples of a Monte Carlo row, multiplies by the count of runs, adds the seconds of each check from signoff's report, and prints the whole against the share. It is a report, never a gate. Its sum of the pump's spec runs (850 s before the cut, 668 s after) lies within 8% of the spec check's own seconds (915 s and 682 s).

The pump's spec runs, before and after the cut, both timed again one after the other on one idle core (2026-12-25, 09:40 to 10:05). These runs were made before the report took the sign-off run's own ngspice start-up file, so each loaded the kit in the default mode in place of signoff's (``ngbehavior=hsa``), which costs about 0.4 s more a run; the two columns carry it alike:

.. list-table::
   :header-rows: 1

   * - Bench and condition
     - Runs
     - Before: s per run, s in all
     - After: s per run, s in all
   * - held at 1.6 V, 400 mV
     - 5
     - 7.4 to 13.7, 48
     - 3.7 to 5.0, 22
   * - held at 1.5 V, 400 mV, Monte Carlo at fs_cold
     - 40
     - 8.3 to 8.8, 342
     - 4.0 to 6.0, 190
   * - held, sine drive
     - 5
     - 6.6 to 7.9, 36
     - 3.6 to 6.4, 22
   * - held at 0.7 V, 200 mV
     - 5
     - 11.8 to 22.0, 84
     - 6.6 to 9.1, 37
   * - held at 0.1 V, 50 mV
     - 5
     - 12.0 to 14.6, 67
     - 6.6 to 7.7, 35
   * - load at 1.6 V, with two held points for Ro
     - 5
     - 17.6 to 31.4, 113
     - 11.4 to 16.1, 66
   * - load at 1.5 V, Monte Carlo at tt
     - 40
     - 4.1 to 5.7, 194
     - 4.2 to 4.7, 181
   * - open at 200 mV and at 50 mV
     - 10
     - 3.6 to 6.1, 41
     - 3.4 to 5.1, 41
   * - sine
     - 5
     - 3.5 to 5.9, 22
     - 3.8 to 5.1, 22
   * - start-up
     - 5
     - 17.9 to 25.8, 104
     - 3.5 to 18.1, 46
   * - stopped
     - 5
     - 0.9 to 1.3, 6
     - 1.1 to 1.5, 7
   * - all spec runs
     - 130
     - 1,058
     - 668

The checks that signoff timed itself took, before and after: DRC 44 s and 58 s, LVS 10 s and 11 s, extraction 9 s and 11 s, and the nine planted faults 292 s and 245 s. A fault's time is the copy of the project and its build, the fault's build and the rows or check it runs; cap_tenth and dnw_removed_vpp each run the load row at five corners with its two held points.

What was cut, with every row, corner, sample and fault kept:

* A held run is two windows, the first for the start's margin and the second judged, where it was four: 80 cycles at 400 mV (window 40) in place of 200 (window 50), and 200 cycles at 200 mV and below in place of 400. The held levels are the periodic state from the Newton settle, so the longer lead resolved nothing more: the figures moved by 0.1% of the delivered current or less at 400 mV, and down, as a run still settling reads, at 200 mV and 50 mV (held_open_200mv 0.245 nA to 0.238 nA at fs_cold, with 10.8 uV of fall taken off). The figures of the Figures section give every corner before and after.
* Held runs at 400 mV take an absolute current tolerance of 1e-14 A in place of 1e-16 A, which the picoamperes at 200 mV need and 100 nA does not.
* The start-up run stops once VPP passes 1.52 V, past the crossing that it reads, in place of running 500 cycles: 44 cycles at tt, 351 at fs_cold, with t_rise_us the same to every digit.
* The peer's held open row at 200 mV lasts 200 cycles in place of 20,000 at a relative tolerance of 1e-4, its open and load runs start from recorded points in place of 20,000 and 1,100 cycles from 0 V, and its two output-resistance points are the load run's own (Dickson peer, Held rows of the peer).

Before the cut the pump's and the peer's processor time had grown from 1,068 s and 1,140 s at commit 4f3ef55 to 1,431 s to 1,799 s and 1,605 s to 1,942 s in CI runs of unchanged benches. Run side by side on two cores of an otherwise idle machine (2026-12-25, 10:03 to 10:28, each ``taskset`` to its own core), 4f3ef55's pump took 1,430 s of processor time (spec 1,109 s, faults 325 s, DRC 41 s) and a2fadcb's 1,455 s (spec 1,132 s, faults 327 s, DRC 72 s). The spec runs grew by 2%, within the load bench's clock-charge counts that came between the two, and nothing else grew: the growth seen in CI came with the load of the shared machine. The same a2fadcb pump took 1,202 s alone in the morning, 21% less, which is the host's own drift. The peer grew by its held open row at 200 mV, whose runs of 20,000 cycles took 191 s to 200 s each, and by its open bench of 20,000 cycles from 0 V, 191 s to 193 s each, together 1,161 s of its 1,270 s of spec runs.

The peer's runs before and after, each timed again alone: the held run at 200 mV 191 s to 200 s and then 3.7 s to 5.3 s, the open run 191 s to 193 s and then 1.9 s to 2.6 s, the load run with its two points 17 s to 20 s and then 6.0 s to 7.6 s, and the sweep 15 s to 21 s before and 21 s to 27 s after, unchanged. The monitor's, at commit a2fadcb: 45 ramp runs of 2.0 s to 3.1 s (100 s), three system runs of 47 s to 58 s (153 s) and five stress runs of 0.5 s.

The later pumps each join CI as a configuration of their own. Their shares, estimated from the pump after the cut (923 s at the afternoon's speed) by stage count, since every run's time grows with the devices it simulates and the runs are the same in number:

.. list-table::
   :header-rows: 1

   * - Configuration
     - Stages assumed
     - Estimate (s)
   * - ``xc_pump``, ``sd_pump``, ``vpp_monitor`` (measured)
     - 6, 6, monitor
     - 923 + 174 + 339 = 1,436
   * - ``xc_pump_13m56``
     - 8 (two units a branch, 13.56 MHz variant page)
     - 1,231
   * - ``xc_pump_360mv``, with a second Monte Carlo row of 40 held runs
     - 8
     - 1,231 + 253 = 1,484
   * - ``xc_pump_small``
     - 7
     - 1,077
   * - ``xc_pump_hold``
     - 8
     - 1,231
   * - ``ulpd_pump``
     - 6, as the peer
     - 200
   * - all eight
     -
     - 6,659

With the tests (one core for about 8 minutes, 480 s, as in the CI run of a2fadcb) that is 7,139 s of processor time, 59.5 minutes on two cores, against the 54 minutes that leave 10% of the hour. At the speed that the machine had in the morning (about 20% faster) it is 47.6 minutes. The eight therefore fit only on the faster host: at the afternoon's speed about 660 s of processor time, 5.5 minutes of CI, is still over, most of it the pumps of eight stages, whose estimate scales the six-stage pump's whole cost. The monitor's dropout runs are not in this sum. The dropout bench of ``make monitor-dropout`` runs 3,100 to 3,300 cycles of the pump and monitor from zero (190 s for one run at ff_hot), so ten of them would take the monitor far past its share; the bench must start from recorded levels of the running pump with the monitor released and run only around the stop and the restart, which the monitor's dropout work has to build.

The clean-clone CI run of commit f27d192 (``git clone`` of the project beside ``../shared``, then ``HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`` with nothing else running, 2026-12-25 from 10:29) was green in 975 s (16.3 minutes) with 1,845 s of user and 63 s of system processor time, against 2,271 s for a2fadcb. The tests passed 388 and failed 6, the six listed misses, and ran beside the pump's configuration. Each configuration's run and processor time, as ``make test`` printed them:

.. list-table::
   :header-rows: 1

   * - Configuration
     - Run time (s)
     - Processor time, user and system (s)
     - Share (s)
   * - ``signoff/xc_pump.toml``
     - 941
     - 1,002 and 31
     - 800
   * - ``signoff/sd_pump.toml``
     - 201
     - 185 and 6
     - 400
   * - ``signoff/vpp_monitor.toml``
     - 467
     - 459 and 11
     - 400

At the host's afternoon speed the pump is over its share by 233 s and the monitor by 70 s, while the peer is within. The same run of commit 63c9f10 (from 11:03) was green in 933 s, with the pump at 942 s and 30 s, the monitor at 434 s and 10 s and the peer at 173 s and 5 s, tests 389 passed and 6 failed, the six listed misses. Scaled to the morning's speed by the ratio of a2fadcb's two runs (1,202 s and 1,455 s), the pump comes to about 850 s and the monitor to about 390 s, so the pump is still over by about 50 s there. Its spec runs, the 80 Monte Carlo runs above all (371 s of its 668 s), and its nine faults (245 s to 269 s, two of which run the load row with its two held points at five corners) make the rest; none of them is dropped, and no shorter held window was taken than two of 40 cycles, where the figures still moved by less than 0.1%.

A second cut, at commit 43b6fd5, kept every row, corner, sample and fault again:

* The pump's and the peer's benches solve with KLU in place of Sparse (``klu`` on each deck's option line). Of eight runs of each deck on an idle core, the fastest held run at 1.6 V went from 3.22 s to 2.87 s and the fastest load run from 3.81 s to 3.49 s. The figures moved by the solvers' rounding alone: held_open_200mv at ss_cold from 0.3242 nA to 0.3231 nA, the start-up time at fs_cold from 350.55 us to 351.04 us, the peer's held open row at ss_cold from 12.42 pA to 12.48 pA, and every other figure by less than the digits printed in the Figures section; the Monte Carlo rows read the same to every digit. A relative tolerance of 2e-3, a truncation-error factor, a time step bound of a fifth of a period and saving only the nodes read were tried as well and left out: each moved a figure by up to 0.6% or saved 3% or less.
* A load run whose VPP fell over its last 20 cycles and ended below the lower of its two output-resistance points skips both held points, which could then only deliver less than the load. This is the case of the planted faults cap_tenth and dnw_removed_vpp, which the row vpp_load still catches (0.574 V and 1.131 V against 1.6 V in the sign-off run of commit 43b6fd5), and it saves their ten held runs each.
* ``make test`` runs the peer's configuration on one core beside the tests on the other (``-j 1``), then each other configuration alone, which signoff spreads over both cores (``-j`` by the cores it may use). No configuration shares a core with another run, so its processor time no longer carries the load of a second configuration.

Each configuration's processor time after the second cut, alone (``taskset`` to a core of its own, ``signoff run ... -j 1``, the three at once on three cores of an otherwise idle machine, 2026-12-25, 12:11 to 12:23), and in the clean-clone CI run of commit 52f98cf (the benches of 43b6fd5; ``HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run``, from 12:34, with other simulations on the machine's other six cores):

.. list-table::
   :header-rows: 1

   * - Configuration
     - Share (s)
     - Alone: processor time (s)
     - CI: run time (s)
     - CI: processor time, user and system (s)
   * - ``signoff/xc_pump.toml``
     - 800
     - 715 (spec 571, faults 148)
     - 447
     - 809 and 29
   * - ``signoff/sd_pump.toml``
     - 400
     - 170
     - 195
     - 180 and 6
   * - ``signoff/vpp_monitor.toml``
     - 400
     - 356
     - 217
     - 388 and 10

That CI run took 900 s (15.0 minutes) in all, of which about 236 s came before the pump's configuration started (packages, layout, sweeps, and the tests beside the peer). It ended with exit status 2: two tests of the system bench, monitor-system-count and monitor-system-off-at-end, failed because their stand-in pump touched the clocks with nothing but the clock sources, and KLU refuses the clock include's ``.ic`` on such a node. The stand-in now loads each clock with 1 pF, as a pump's branches do; the other failures were the six listed misses. In CI the pump is over its share by 38 s and alone within it by 85 s.

The later pumps' estimate again, from the pump's 838 s in that CI run by stage count: ``xc_pump_13m56`` with 8 stages 1,117 s, ``xc_pump_360mv`` 1,117 s and its second Monte Carlo row 230 s, ``xc_pump_small`` with 7 stages 978 s, ``xc_pump_hold`` 1,117 s and ``ulpd_pump`` about 200 s, as the peer. With the three of today (1,422 s) that is 6,181 s. Run as ``make test`` runs them, the tests and one small configuration beside them for about 240 s, the rest over both cores, CI would take about 240 + (6,181 - 186 - 200) / 2 + 200 / 2 = 3,237 s, 54 minutes, at the edge of the 10% kept under the hour; at the speed of the runs alone (715 s for the pump) it is about 47 minutes. Each later pump's share is to be measured when it joins, and its own rows and faults chosen within it.

The same clean-clone CI run of commit e9c3abe, which holds the mended stand-in (from 12:49, the other six cores again busy with simulations), was green in 828 s (13.8 minutes): the pump's configuration ran 376 s with 692 s of user and 25 s of system processor time, the peer's 217 s with 201 s and 7 s, and the monitor's 198 s with 357 s and 9 s, each within its share; the tests failed the six listed misses alone.

The 13.56 MHz variant joined CI with its sign-off run on six cores of an otherwise idle machine (commit a728852, 2026-12-25, ending 14:53: 1,378 s of user and 23 s of system processor time) and in the clean-clone CI run of commit 8688eff, the same benches (``HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run``, from 14:53, with schematic studies of the monitor on the other six cores), which was green in 1,543 s (25.7 minutes) with 2,867 s of user and 86 s of system processor time in all, the tests failing the six listed misses alone:

.. list-table::
   :header-rows: 1

   * - Configuration
     - Estimate (s)
     - CI: run time (s)
     - CI: processor time, user and system (s)
   * - ``signoff/xc_pump.toml``
     - 800 (share)
     - 395
     - 743 and 28
   * - ``signoff/sd_pump.toml``
     - 400 (share)
     - 203
     - 191 and 6
   * - ``signoff/vpp_monitor.toml``
     - 400 (share)
     - 197
     - 360 and 10
   * - ``signoff/xc_pump_13m56.toml``
     - 1,117
     - 707
     - 1,366 and 25

The variant takes 274 s more than its estimate from the six-stage pump. Its 40 Monte Carlo runs of the held load row at fs_cold run 600 cycles each, where the six-stage pump's run 80: each sample starts from the nominal levels and, at 13.56 MHz, trades its mismatch's charge between stages 13.56 times more slowly a cycle (13.56 MHz variant, Sign-off). One such run took 16.5 s on a core shared three ways against about 5 s for 80 cycles, so these runs make about 450 s of the variant's time; its other rows and its two faults cost less than the six-stage pump's nine. Its share is set at the measured 1,400 s. The pumps still to come run at 1 MHz, where the samples settle within 80 cycles, and the estimate of the whole (Run budget, the later pumps' estimate above) grows by the same 274 s to 6,455 s, about 56 minutes of CI on two cores: under the hour, but over the 54 minutes that keep 10% in hand, so the next configuration to join must bring its own cut or a measured share below its estimate.

The same clean-clone CI run of commit 11c98f0 (from 16:38, with schematic studies of the monitor on some of the other six cores) was green in 1,361 s (22.7 minutes): the pump's configuration took 622 s of user and 24 s of system processor time, the peer's 153 s and 5 s, the monitor's 321 s and 9 s and the variant's 1,276 s and 25 s, and the tests failed the six listed misses alone.

The same run of commit 7675609 (from 17:05, with nothing else running on the machine) was green in 1,317 s (21.9 minutes): the pump's configuration took 678 s of user and 26 s of system processor time, the peer's 158 s and 6 s, the monitor's 322 s and 9 s and the variant's 1,109 s and 20 s, 12 s over its estimate of 1,117 s, and the tests failed the six listed misses alone.

A configuration joins CI only after a measured run, with its share written in this table.
