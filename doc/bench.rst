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

Figures on the schematic
------------------------

The run ``signoff run signoff/xc_pump.toml`` of 2026-12-23 judged every row on the schematic, since the pump has no layout yet. The drift, latch and capacitance figures are from the same run's logs.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - vpp_load (V)
     - at least 1.6
     - 2.217
     - 1.759
     - 1.768
   * - vpp_open_200mv (V)
     - at least 0.7
     - 0.760
     - 0.727
     - 1.020
   * - vpp_load_mc (V), 40 samples at tt
     - at least 1.5
     - 2.2155 to 2.2165
     -
     -
   * - ro_100na (MOhm)
     - measured
     - 0.549
     - 11.28
     - 0.278
   * - leak_stopped (nA)
     - at most 2 (stretch)
     - 5.11
     - 0.267
     - 789
   * - vpp_open_50mv (V)
     - at least 0.1 (stretch)
     - 0.0974
     - 0.1001
     - 0.0979
   * - start_time (us)
     - measured
     - 41.6
     - 236.7
     - 30.0
   * - vpp_load_sine (V)
     - at least 1.6 (stretch)
     - 1.985
     - 1.324
     - 1.628
   * - load drift_mv over the last 20 cycles
     -
     - 7.50
     - 26.6
     - 0.002
   * - load ceff_pf
     -
     - 33.6
     - 19.3
     - 30.3
   * - open drift_mv at 200 mV
     -
     - 8.14
     - 0.354
     - 34.2
   * - stopped latch_mv (stage 6)
     -
     - 314
     - 2.6
     - 204

The load and open runs at ss_cold are still rising at their end (26.6 mV and 0.35 mV over the last 20 cycles), so their figures are lower bounds. At ss_cold the stopped bench has not latched after 36 cycles (2.6 mV between a and b of stage 6), so its leakage there is not the latched figure. At ff_hot the off PMOS leaks 789 nA with the clocks stopped, which is the same leakage that limits VPP at ff_hot while pumping (``doc/model.rst``).

The sweep bench, run by ``signoff sim signoff/xc_pump.toml sweep --schematic`` on 2026-12-23, gave these currents into the forced VPP (nA):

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
     - 1482
     - 1328
     - 1189
     - 1042
     - 926
     - 873
     - 806
     - 720
     - 476
     - 140
   * - ss_cold
     - 419
     - 341
     - 271
     - 204
     - 162
     - 159
     - 144
     - 125
     - 77
     - 23
   * - ff_hot
     - 2066
     - 1932
     - 1767
     - 1437
     - 901
     - 617
     - 299
     - -14
     - -572
     - -1097

Each level is held for 60 cycles only, so the current after a step up reads low while the inner nodes charge. The curve is therefore a lower bound, most of all at ss_cold.

Checks of the figures
---------------------

Two kinds of figures are not re-simulated by signoff and are checked by ``tests/bench.test`` at one point:

- Output resistance (``bench-ro-second-sim``): at tt the load bench reads 0.549 MOhm near 2.2 V, and the sweep's chord from 2.0 V to 2.2 V reads 0.596 MOhm. They must agree within a factor of 1.6. At ss_cold, where both were also run, the load bench reads 11.3 MOhm and the sweep 10.7 MOhm.
- Stopped leakage (``bench-leak-hand``): with the clocks stopped each stage latches with one PMOS off at a gate drive of 0 V across one stage step. The extracted M3 sweep gives 4.53 nA for 20 um at 0.267 V at tt, and the stopped bench reads 5.11 nA. They must agree within 40%.

Run times
---------

``tclsh bench/timing.tcl`` re-runs one deck of every bench and condition of the last ``signoff run`` alone on one core and prints its time against the run budget (20 s, or 90 s for start-up). On 2026-12-23, on the schematic, every load run took 3.3 s to 4.5 s, open runs 2.2 s to 3.2 s, sine runs 1.5 s to 1.8 s and stopped runs 2.2 s to 3.4 s. The start-up bench then ran 3000 cycles and took 66 s to 82 s; it now runs 500 cycles, since the slowest corner crosses 1.5 V at 237 cycles.
