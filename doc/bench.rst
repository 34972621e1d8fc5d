Benches
=======

Every bench of the pump is a plain ngspice deck in ``bench/`` that instantiates ``xc_pump`` by name, drives CLK and CLKB from ``{vdd}`` and prints its figures as ``name = number``. ``signoff`` supplies the models, the corner and the parameters, and judges the rows of the specification. Every length in a deck is a count of clock cycles of 1 us.

Clocks are trapezoids of plus and minus Vdd/2 about vss at 1 MHz with 20 ns edges, CLKB the complement of CLK, except in the sine bench.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it does
     - Figures
     - Cycles
   * - ``load.sp``
     - 100 nA sink and 10 pF on vpp for 100 cycles, then 102 nA for 10 cycles and 98 nA for 10 cycles
     - vpp, ro_mohm, drift_mv, ceff_pf
     - 120
   * - ``open.sp``
     - 10 pF on vpp and no load
     - vpp, drift_mv
     - 100
   * - ``sweep.sp``
     - VPP forced up 10 levels from 0 V to 2.2 V, 60 cycles each, current averaged over the last 10 of each
     - isc_na, ro_mohm (1.5 V to 1.7 V), ro_top_mohm (2.0 V to 2.2 V), voc, and a ``point`` line per level
     - 600
   * - ``stopped.sp``
     - VPP held at 1.6 V, 40 cycles of pumping, CLKB stopped at 0 V in a CLK-high half cycle and CLK 4 cycles later, current averaged over the last 20 cycles
     - ileak_na, latch_mv
     - 80
   * - ``startup.sp``
     - every node at 0 V, 100 nA load on 10 pF, first crossing of 1.5 V
     - t_rise_us
     - 500
   * - ``sine.sp``
     - as the load bench's first 100 cycles, with sinusoidal CLK and CLKB of the same amplitude
     - vpp
     - 100

Starting point
--------------

A bench row starts VPP at the row's own limit, ``vstart``, and stage k's output at k vstart/6. Each branch starts with no charge to give: the branch whose clock starts high sits at its stage output, and the other sits a full clock swing (Vdd) below it, so that it reaches its stage output only when the pump has charged it. No stored charge can then lift VPP above what the pump sustains, and a run that has not settled can only read low. The test ``bench-start-*`` of ``tests/bench.test`` reads every deck's ``.ic`` lines and fails if any node starts above its share.

This start differs from branches started at the levels their clocks give relative to the stage input, which holds charge ready to deliver. At ss_cold and 200 mV, that start read 0.746 V where the start above reads 0.727 V, after the same 100 cycles.

The output resistance of the load bench comes from four slopes of VPP, each over four cycles. Two slopes in the 100 nA segment give 1/(Ro C), and the two steps give 1/C, where C is the effective capacitance on vpp (printed as ceff_pf). Ro is therefore the slope of the pump's current against VPP over the range that VPP crosses in the 100 nA segment, not at a settled point.

Figures
-------

Two runs of ``signoff run signoff/xc_pump.toml`` on 2026-12-23 made the figures below: the first before the pump had a layout, which judged every row on the schematic, and the last, which judged every row on the extracted layout. The drift, latch and capacitance figures are from the same runs' logs. Every binding row is met on the extracted layout at every corner, and the area of the pump is 59,062 um2 against 80,000 um2.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt schematic
     - tt extracted
     - ss_cold schematic
     - ss_cold extracted
     - ff_hot schematic
     - ff_hot extracted
   * - vpp_load (V)
     - at least 1.6
     - 2.217
     - 2.195
     - 1.759
     - 1.701
     - 1.768
     - 1.762
   * - vpp_open_200mv (V)
     - at least 0.7
     - 0.760
     - 0.754
     - 0.727
     - 0.725
     - 1.020
     - 0.993
   * - ro_100na (MOhm)
     - measured
     - 0.549
     - 0.544
     - 11.28
     - 19.86
     - 0.278
     - 0.300
   * - leak_stopped (nA)
     - at most 2 (stretch)
     - 5.11
     - 5.10
     - 0.267
     - 0.295
     - 789
     - 789
   * - vpp_open_50mv (V)
     - at least 0.1 (stretch)
     - 0.0974
     - 0.0973
     - 0.1001
     - 0.1000
     - 0.0979
     - 0.0973
   * - start_time (us)
     - measured
     - 41.6
     - 44.0
     - 236.7
     - 302.1
     - 30.0
     - 31.0
   * - vpp_load_sine (V)
     - at least 1.6 (stretch)
     - 1.985
     - 1.952
     - 1.324
     - 1.296
     - 1.628
     - 1.605
   * - load drift_mv, last 20 cycles
     - 
     - 7.50
     - 7.98
     - 26.6
     - 19.1
     - 0.002
     - 0.059
   * - load ceff_pf
     - 
     - 33.6
     - 34.7
     - 19.3
     - 19.9
     - 30.3
     - 33.0
   * - open drift_mv at 200 mV
     - 
     - 8.14
     - 7.44
     - 0.354
     - 0.357
     - 34.2
     - 33.9
   * - stopped latch_mv (stage 6)
     - 
     - 314
     - 313
     - 2.6
     - 2.9
     - 204
     - 204
   * - vpp_load_mc (V), 40 samples at tt
     - at least 1.5
     - 2.2155 to 2.2165
     - 2.1931 to 2.1942
     -
     -
     -
     -

The load and open runs at ss_cold are still rising at their end (19.1 mV and 0.36 mV over the last 20 cycles on the extracted layout), so their figures are lower bounds. At ss_cold the stopped bench has not latched after 36 cycles (2.9 mV between a and b of stage 6), so its leakage there is not the latched figure. At ff_hot the off PMOS leaks 789 nA with the clocks stopped, which is the same leakage that limits VPP at ff_hot while pumping (``doc/model.rst``).

The sweep bench, run by ``signoff sim signoff/xc_pump.toml sweep --corner CORNER`` on the extracted layout on 2026-12-23, gave these currents into the forced VPP (nA):

.. list-table::
   :header-rows: 1

   * - VPP (V)
     - 0
     - 0.4
     - 0.8
     - 1.2
     - 1.5
     - 1.6
     - 1.7
     - 1.8
     - 2.0
     - 2.2
   * - tt
     - 1459
     - 1305
     - 1161
     - 1012
     - 892
     - 841
     - 775
     - 689
     - 442
     - 100
   * - ss_cold
     - 383
     - 305
     - 236
     - 173
     - 135
     - 135
     - 122
     - 105
     - 60
     - 11
   * - ff_hot
     - 2055
     - 1919
     - 1745
     - 1419
     - 880
     - 594
     - 278
     - -38
     - -608
     - -1143

It printed isc_na of 1459, 383 and 2055, and ro_mohm (1.5 V to 1.7 V) of 1.70, 14.5 and 0.332 at tt, ss_cold and ff_hot. Each level is held for 60 cycles only, so the current after a step up reads low while the inner nodes charge. The curve is therefore a lower bound, most of all at ss_cold.

Checks of the figures
---------------------

Two kinds of figures are not re-simulated by signoff and are checked by ``tests/bench.test`` at one point:

- Output resistance (``bench-ro-second-sim``): on the extracted layout at tt the load bench reads 0.544 MOhm near 2.2 V, and the sweep's chord from 2.0 V to 2.2 V reads 0.585 MOhm. They must agree within a factor of 1.6. At ss_cold the load bench reads 19.9 MOhm over 1.6 V to 1.7 V and the sweep 14.5 MOhm over 1.5 V to 1.7 V, which is not tested.
- Stopped leakage (``bench-leak-hand``): with the clocks stopped each stage latches with one PMOS off at a gate drive of 0 V across one stage step. The extracted M3 sweep gives 4.53 nA for 20 um at 0.267 V at tt, and the stopped bench reads 5.10 nA on the extracted layout. They must agree within 40%.

Run times
---------

``tclsh bench/timing.tcl`` re-runs one deck of every bench and condition of the last ``signoff run`` alone on one core and prints its time against the run budget (20 s, or 90 s for start-up). On 2026-12-23, on the extracted layout, load runs took 4.1 s to 6.5 s, open runs 3.1 s to 3.9 s, sine runs 1.9 s to 2.4 s, stopped runs 2.4 s to 3.3 s and start-up runs 13.3 s to 19.4 s. No run was over its budget. The whole ``signoff run`` of that day took 1 min 34 s on 8 cores and 7 min 24 s of processor time, of which the 40 Monte Carlo runs, at 4.2 s each, make about 3 min.
