Benches
=======

Every bench of the pump is an ngspice deck in ``bench/`` that instantiates ``xc_pump`` by name, drives CLK and CLKB from ``{vdd}`` and prints its figures as ``name = number``. ``signoff`` supplies the models, the corner and the parameters, and judges the rows of the specification. Every length in a deck is a count of clock cycles of 1 us.

The clocks are trapezoids of plus and minus Vdd/2 about vss at 1 MHz with 20 ns edges, CLKB the complement of CLK, except where a row asks for sines of the same amplitude. Both drives, and the ladder start described below, are in one included file, ``bench/pump.spice``.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it does
     - Figures
     - Cycles
   * - ``held.sp``
     - VPP held at vstart by a source, every inner node started from its recorded level less the margin; the current into the source is averaged over the last cycles of the run
     - inet_na (delivered less the load and less any charge given up), delivered_na, release_na, fall_uv and the fall of every inner node
     - 200, window 50 (at 200 mV and below: 400, window 100)
   * - ``load.sp``
     - a sink of 100 nA and 10 pF on vpp, VPP started at vstart and the inner nodes at their recorded levels less the margin; then two held runs either side of 100 nA
     - vpp, drift_mv, ro_mohm, ro_valid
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
     - VPP forced up 10 levels from 0 V to 2.2 V, 60 cycles each, current averaged over the last 10 of each
     - isc_na, ro_mohm (1.5 V to 1.7 V), ro_top_mohm (2.0 V to 2.2 V), voc_intercept, and a ``point`` line per level
     - 600
   * - ``stopped.sp``
     - VPP held at 1.6 V, both clocks at 0 V, the DC solution steered to the latched state of every stage
     - ileak_na, latch_mv (stage 6), least_latch_mv (every stage)
     - none (DC)
   * - ``startup.sp``
     - every node at 0 V, 100 nA load on 10 pF, first crossing of 1.5 V
     - t_rise_us
     - 500

The held, load, open and sine benches are run by ``bench/held.tcl``, which ``signoff`` calls as the command of each bench. It writes the start of the run, assembles the deck with the kit header and the netlist that signoff gives it, runs ngspice, judges a held run and prints the figures.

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
     - VPP held at 1.5 V, 400 mV, 40 mismatch samples at sf_cold
     - inet_na at least 0 against a 100 nA load
   * - held_open_50mv (stretch)
     - vpp_open_50mv
     - VPP held at 0.1 V, 50 mV, every corner
     - inet_na at least 0 with no load
   * - held_load_sine (stretch)
     - vpp_load_sine
     - VPP held at 1.6 V, sinusoidal drive of 400 mV, every corner
     - inet_na at least 0 against a 100 nA load

A held run is judged over its last window. Each inner node (the five stage outputs and the twelve branch nodes) is read at the same phase of the clock, the start of a cycle, at both ends of the window. A node falls when its fall, on the whole inner capacitance of 66 pF (12 branches of 5.13 pF and about 0.3 pF of switch and wiring on each), gives up more charge per cycle than a tenth of the judged current: the load, or the delivered current where there is no load. Against 100 nA over 50 cycles that limit is a fall of 7.6 mV. A run with any falling node fails, and prints why. The greatest fall of any node, on the same 66 pF, is also taken off the delivered current, so inet_na is the delivered current less the load and less every charge that the nodes could have given up. A run that is still rising reads low, never high.

Recorded levels
---------------

At ss_cold and 200 mV the inner nodes settle over some 10,000 cycles, so a held run in CI could not start from guessed levels. ``make warm`` runs ``bench/warm.tcl``, which runs the ``warm`` bench through ``signoff sim`` at every corner of the configuration for every held condition. The warm bench runs rounds of 1,000 cycles (2,000 at 200 mV and below) from the ladder start, each from the end levels of the last, and stops when the change of the last round, carried on at the ratio of the last two, leaves less than a fifth of the margin to go. Where one slow mode leads, every node is carried on along its last change, and the rounds go on from there. For the output resistance, the warm bench also finds the held level that delivers 100 nA and records the levels 50 mV either side of it.

The levels are written to ``netlist/xc_pump.warm`` with the digest of the extracted netlist that they were made from, and the test ``held-warm-netlist`` fails when the pump's netlist has changed since. Run ``make warm`` again after any change to the pump or the benches, and commit the file.

Every bench that starts from the recorded levels starts each inner node 0.25% of the clock amplitude below its level (1 mV at 400 mV, 0.5 mV at 200 mV), so that mismatch or a small error of the record cannot leave a node with charge to give. The load, open and sine rows start there too, with VPP at vstart, so that no stored charge can lift VPP.

Starting under uic
------------------

The first benches started each branch with no charge to give: the branch whose clock starts high at its stage output, and the other a full swing below. Under ``uic``, however, ngspice starts a capacitor at the difference of the ``.ic`` levels of its two nodes and counts a node without one as 0 V. The clock nodes had none, so at the first time point every branch moved by the level of its clock, and the branch on the high clock started half a swing above its stage output, with charge to give. ``bench/pump.spice`` now gives the clock nodes their own first levels, and the test ``bench-start-simulated`` runs the ladder on a stand-in pump of capacitors and checks every branch at its intended level. With the start mended, the first layout's open bench at ss_cold and 200 mV read 0.6995 V after 100 cycles, where it had read 0.725 V.
