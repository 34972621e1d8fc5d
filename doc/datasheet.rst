xc_pump datasheet
=================

``xc_pump`` is a six-stage cross-coupled CMOS charge pump on SKY130 for a battery-less sensor tag. It turns a complementary pair of low-amplitude clocks (CLK and CLKB) into a DC rail (VPP) for the tag's later blocks. Each stage holds one switch cell and two branch capacitors of four 25 um by 25 um MIM units each. The switch cell has two NMOS in an isolated p-well tied to the stage input and two PMOS in an n-well tied to the stage output, so no device sees body effect. The switches run in subthreshold, and their gate drive is the difference of the two branch nodes, which does not depend on VPP. The input of stage 1 is vss and the output of stage 6 is VPP. The pump has no output capacitor of its own, so the load must bring its own decoupling, on VPP. Behind the brown-out monitor that capacitor goes on vpp ahead of the load switch, not on vload: the monitor's figures are for no capacitor on vload, and a capacitor there shares the charge of VPP at the release (VPP monitor, the section after its ports). Every figure below assumes 10 pF on VPP.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - clock, plus and minus Vdd/2 about vss
   * - clkb
     - input
     - complementary clock
   * - vpp
     - output
     - pumped rail
   * - vss
     - ground
     - substrate, guard rings and shields

The symbol is ``xschem/xc_pump.sym``, the abstract ``lef/xc_pump.lef`` and a behavioural model ``veriloga/xc_pump.va``, with the pins in the order above.

Operating conditions
--------------------

CLK and CLKB each swing by plus and minus Vdd/2 about vss, and CLKB is the complement of CLK, so CLK minus CLKB swings by plus and minus Vdd. Vdd is the clock amplitude, 400 mV unless a row names 200 mV or 50 mV. A row states Vdd in its condition.

.. list-table::
   :header-rows: 1

   * - Drive
     - Waveform
     - Used by
   * - Trapezoids
     - 1 MHz, 20 ns edges, plus and minus Vdd/2 on each clock
     - every row and figure except those below, and every binding row
   * - Sines
     - 1 MHz, the same amplitude as the trapezoids
     - the rows vpp_load_sine and held_load_sine, and the figures marked "sines"

A sine spends most of each half cycle well below its peak, and in subthreshold that costs the switches about a factor of four in current. Drive the pump with square clocks where you can.

Every figure of this datasheet is for clocks from ideal voltage sources, whose trapezoids reach the pins unchanged: 20 ns edges at 1 MHz, and edges of 2% of the period (1.47 ns) for the 13.56 MHz variant. The clock driver must keep those edges and the full swing at the pins while it supplies the pump's clock charge (Other figures). Resistance in series with the clocks lowers VPP at 100 nA, most at ff_hot and fs_cold, and the figures here do not hold for a driver whose output resistance slows the edges or sags the swing at the pins.

The pump is signed off at the corners below, with a 100 nA load where a row names one.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Temperature
     - Passives
   * - tt
     - tt
     - 27 C
     - nominal
   * - ss_cold
     - ss
     - -20 C
     - low
   * - ff_hot
     - ff
     - 85 C
     - low
   * - sf_cold
     - sf
     - -20 C
     - low
   * - fs_cold
     - fs
     - -20 C
     - low

Specification
-------------

The rows of the specification are the locked rows of ``signoff/xc_pump.limits.toml``. The own rows of ``signoff/xc_pump.toml`` back each binding row by holding VPP at the row's limit with a source and reading the current that the pump delivers beyond the load, so that no charge stored at the start of a run can pass a row (see "Benches", section "Held output"). A stretch row is printed and gates nothing.

.. include:: generated/datasheet_rows.rst

Results
-------

The table gives every row at every corner of the sign-off run. The margin is the figure less the limit in the row's sense, so it is positive where the row is met. A Monte Carlo row gives the least, mean and sigma of its samples, and its margin is that of its worst sample.

.. include:: generated/datasheet_table.rst

Other figures
-------------

The table below gathers the figures that you need to use the block, with the run that made each one. The trapezoid and sine figures stand side by side. The unloaded level at 400 mV comes from the start-up bench with no load, run for 2,000 cycles, and the line below it gives its change over the last 100 cycles, so you can see that it has settled. The sweep line gives the greatest level of the output sweep at which the pump still delivers current. It reads "at least" where the pump still delivered at the sweep's top level of 2.2 V, and so only confirms the unloaded level from below. The reverse leakage at fs_cold reads "not measured"; that case fails (What is not met).

.. include:: generated/datasheet_figures.rst

The clock driver must supply the charge that each clock gives out. With 100 nA on 10 pF and VPP started at 1.6 V, each clock gives out 1.23 pC to 1.48 pC a cycle at 1 MHz at tt, ss_cold, sf_cold and fs_cold, and 5.87 pC at ff_hot, where the off PMOS of each latch conducts back; a driver that swings each clock from a supply of 400 mV then draws 0.99 uW to 1.18 uW, and 4.69 uW at ff_hot (load bench, ``signoff sim signoff/xc_pump.toml load --at vstart=1.6 --at ro=0``, 2026-12-25; Benches, Drive power, gives the table and a hand calculation at tt).

VPP can never exceed six times the clock amplitude, 2.4 V at 400 mV. The unloaded level lies above the 1.95 V that a 1.8 V device may see, so every device of a load that sees VPP across two of its terminals must be a 5 V device. The monitor's stress bench (``signoff run signoff/vpp_monitor.toml`` of 2026-12-24, ``doc/monitor.rst``) runs VPP up to 2.4 V, above that greatest unloaded level, and finds every monitor device at least 2.6 V inside its rating.

At ff_hot the unloaded level lies well below the other corners, and the sweep shows the pump drawing current from VPP above it. The off PMOS of each latch sits at a gate drive of about 0 V and leaks back more than the pump delivers there. Note that a storage capacitor on VPP charged above that level will discharge into the pump at ff_hot.

Mismatch
--------

``make mc400`` runs 400 mismatch samples of the held load row (VPP held at 1.5 V, 100 nA, 400 mV) at tt and at fs_cold, the signed-off corner with the least margin on that row. A sample below 0 nA could not hold VPP at 1.5 V.

.. include:: generated/datasheet_mc400.rst

Plots
-----

The output curve gives VPP against the load current at every corner, from the sweep. The dashed lines mark the 100 nA load and the 1.6 V limit.

.. image:: generated/datasheet_sweep.png

The start-up waveform gives VPP from every node at 0 V with the 100 nA load, at tt and at ss_cold. The dashed line marks the 1.5 V of the start-up time.

.. image:: generated/datasheet_startup.png

The histogram gives the margin of each of the 400 mismatch samples at tt and at fs_cold.

.. image:: generated/datasheet_mc400.png

What is not met
---------------

Every binding row is met at every corner, and the sign-off run ends in SIGNOFF PASS. These items are not met, as ``signoff/pending`` lists them:

- The reverse leakage with the clocks stopped exceeds 2 nA at tt, ff_hot and fs_cold (stretch row leak_stopped). The latched stage leaks through its off PMOS at a gate drive of about 0 V. At ss_cold and sf_cold it stays far below 2 nA. At fs_cold no stage latches once the clocks stop, and the unlatched stages, whose branch nodes sit together so that all four switches of each stage conduct, draw more than 2 nA. The stopped bench prints a figure only for a latched pump, so the tables show fs_cold as not measured; the case fails.
- The open-circuit level at 50 mV reads just below 0.1 V at fs_cold and ss_cold (stretch row vpp_open_50mv). The open bench starts the inner nodes below their settled levels, and at about 1 pA the pump does not make that charge good within the run. The held row held_open_50mv delivers a positive current into 0.1 V at tt, ss_cold, ff_hot and fs_cold. At sf_cold the levels could not be settled, and the held run there is refused.
- Under a sinusoidal drive the pump does not hold 1.6 V at 100 nA at ss_cold, ff_hot, sf_cold and fs_cold (stretch row vpp_load_sine). The design review found the sine out of reach for this topology.
- At a clock amplitude of 360 mV the load row misses at ss_cold and sf_cold, and no switch size that was tried mends it. Keep the amplitude at 400 mV or more at 100 nA.
- The brown-out and power-on monitor (``doc/monitor.rst``) releases the load between 1.546 V and 1.599 V at its five corners on a ramp of 0.22 V/s, but at 1.491 V and 1.492 V at fs_hot and ss_hot, below 1.5 V. On the pump's own start-up, which passes 1.5 V at about 4,000 V/s at fs_cold, it releases late, at about 2.0 V to 2.1 V at the cold corners, and the rail then holds above 1.7 V at 100 nA with one release. It does not survive a dropout of the link: with the clocks stopped under 100 nA and 10 pF the load comes off only at 0.61 V to 1.00 V and is released again within microseconds of the restart, at 0.74 V to 1.05 V, without the power-on hold (finding D2 of the design review, ``make monitor-dropout`` of 2026-12-25).

Runs
----

Every figure above comes from one of the runs below, and every generated table names its run in its first line. The sign-off run took 251 s on eight cores, shared with a Monte Carlo study, with 1,081 s of user and 30 s of system processor time (``/usr/bin/time`` around ``signoff run``). A stretch row that the sign-off run left unmeasured at a corner (leak_stopped at fs_cold, held_open_50mv at sf_cold) is shown as not measured with signoff's reason, and its figures at the other corners are read from the logs of the same run. Of these, leak_stopped at fs_cold fails (What is not met). Run ``make datasheet`` after a sign-off run to write the tables and plots again. It reruns only the simulations that are missing or were made from another extracted pump, and it fails when a row, a corner or a sample of the sign-off run is missing.

.. include:: generated/datasheet_runs.rst

13.56 MHz variant
-----------------

``xc_pump_13m56`` is the pump for clocks at 13.56 MHz, the carrier of near-field power links. It has the ports, pin order and rings of ``xc_pump`` and its six stages with branches of four MIM units, with a narrower switch of 6 NMOS and 4 PMOS fingers in place of 8 and 4 (the 13.56 MHz variant page gives the search that chose it). Its abstract is ``lef/xc_pump_13m56.lef``. It has no symbol or behavioural model of its own. Its clocks are the trapezoids above at 13.56 MHz, with edges of 2% of the period (1.47 ns), at the five corners of the pump. Its rows are the pump's own at 13.56 MHz, in the locked limits file of the variant, and ``signoff run signoff/xc_pump_13m56.toml`` ends in SIGNOFF PASS (2026-12-25, 14:53, commit a728852).

The table sets the variant at 13.56 MHz beside the 1 MHz pump. The variant's column comes from that sign-off run; the pump's from the sign-off run of the Results section, and its drive from the load bench named under Other figures. A range gives the least and the greatest over the five corners, with ff_hot apart where it lies far above the rest.

The load and sine benches read VPP over cycle 100 after the start, which is 100 us at 1 MHz but 7.4 us at 13.56 MHz. At tt and at the cold corners the variant has not settled by then: under the load VPP still rises, and under sines at the cold corners it still falls (there the held sine row, or the Newton settle where that row is refused, delivers less than 100 nA at 1.6 V). The variant's readings are therefore not the levels that it settles at, and they do not rank the two pumps; the held rows, which read the current delivered at a fixed VPP, do.

.. list-table::
   :header-rows: 1

   * - Figure
     - ``xc_pump_13m56`` at 13.56 MHz
     - ``xc_pump`` at 1 MHz
   * - Area, guard rings included (um2)
     - 58,118
     - 59,062
   * - Charge that each clock gives out a cycle, 100 nA on 10 pF from 1.6 V (pC)
     - 0.806 (ss_cold) to 1.054 (tt); 1.569 at ff_hot
     - 1.23 to 1.48; 5.87 at ff_hot
   * - Drive power of both clocks, 400 mV swing (uW)
     - 8.75 (ss_cold) to 11.44 (tt); 17.03 at ff_hot
     - 0.99 to 1.18; 4.69 at ff_hot
   * - VPP at 100 nA, started at 1.6 V (V), least, read at cycle 100
     - 1.612 (fs_cold), still rising
     - 1.648 (fs_cold)
   * - Current delivered beyond 100 nA, VPP held at 1.6 V (nA), least
     - 35.1 (fs_cold); 63.4 at sf_cold, 69.5 at ss_cold
     - 15.2 (fs_cold); 30.2 at sf_cold, 68.1 at ss_cold
   * - Current delivered into VPP held at 0.7 V, 200 mV (nA), least
     - 0.206 (fs_cold)
     - 0.245 (fs_cold)
   * - Current delivered beyond 100 nA, VPP held at 1.5 V, 40 mismatch samples at fs_cold (nA)
     - least 52.4, mean 56.5, standard deviation 1.77
     - least 29.0, mean 31.6, standard deviation 1.35
   * - VPP at 100 nA, started at 1.5 V, 40 mismatch samples at tt (V), least, read at cycle 100
     - 1.857, still rising
     - 2.173
   * - Output resistance at 100 nA (MOhm)
     - 0.054 (ff_hot) to 6.25 (fs_cold)
     - 0.20 (ff_hot) to 7.06 (fs_cold)
   * - Start-up from zero to 1.5 V at 100 nA (us)
     - 4.5 (ff_hot) to 226 (fs_cold)
     - 30 (ff_hot) to 351 (fs_cold)
   * - Reverse leakage, clocks stopped, VPP at 1.6 V (nA)
     - 8.99 at tt, 0.006 at ss_cold, 0.004 at sf_cold; fails at ff_hot and fs_cold, not measured
     - 9.03 at tt, 1,094 at ff_hot; fails at fs_cold, not measured
   * - VPP at 100 nA with sines, started at 1.6 V (V), least, read at cycle 100
     - 1.562 (sf_cold), still falling
     - 1.296 (fs_cold)

At 13.56 MHz the clocks draw ten times the drive of 1 MHz for the same 100 nA: the charge that the clocks move into the capacitance on the branch nodes and on the clock lines themselves stays about the same each cycle while the cycles come 13.56 times as often, and only the charge that the load takes falls with the frequency (Benches, Drive power, gives the hand calculation). Budget 9 uW to 17 uW of clock drive for the variant, against about 1.1 uW for the 1 MHz pump at tt.

The variant holds more current beyond the load at every cold corner than the 1 MHz pump, because each stage droops by the load current over the frequency and the branch capacitance, about 0.7 mV a half cycle at 13.56 MHz against 10 mV at 1 MHz. Its narrower switch costs it little at cold and its smaller drain area lowers the clock charge. Under sines, with VPP held at 1.6 V, it delivers about as much as the 1 MHz pump at sf_cold, the one cold corner where the variant's held sine run was not refused (-70.5 nA against -71.2 nA beyond the load), and more at tt and ff_hot (329 nA against 209 nA, and 1,306 nA against -391 nA), and like the pump it does not hold 1.6 V at 100 nA under sines at ss_cold, sf_cold and fs_cold. With the clocks stopped no stage of the variant latches at ff_hot and fs_cold, and its leakage row fails there as the pump's does at fs_cold (What is not met). These stretch rows stand in ``signoff/pending`` under ``xc_pump_13m56``.
