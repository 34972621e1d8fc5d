13.56 MHz variant
=================

The variant ``xc_pump_13m56`` is the cross-coupled pump for a clock of 13.56 MHz, the carrier of near-field power links. Its rows are the pump's own with the clocks at 13.56 MHz, in the locked limits file of the variant. It was chosen by a search on the schematic over stage count, capacitor units per branch and switch fingers for the least area that holds the binding load row at the pump's five corners, then tiled by the pump's own procedures, extracted and signed off with ``signoff/xc_pump_13m56.toml`` (Sign-off, below).

The pick keeps the six stages of four MIM units a branch of the 1 MHz pump and narrows the switch to 6 NMOS and 4 PMOS fingers (``xc_switch_13m56``, drawn by the switch's generator from ``layout/xc_switch_13m56_sizes.tcl``). Its stages are ``xc_stage_13m56``, its branches the pump's ``xc_branch``, and its layout measures 58,118 um2 against the 1 MHz pump's 59,062 um2 (area figures of ``signoff run signoff/xc_pump_13m56.toml --only drc,lvs`` and of the CI run of commit e9c3abe, 2026-12-25).

What is built
-------------

- The clock include takes the frequency as a parameter, with each edge 2% of the period, and every bench of the pump reads it (Benches, the opening section). The held driver takes the period of its fall limit from the frequency.
- The pump as parameters (finding D5 of the design review): ``layout/pumps.tcl`` gives each cross-coupled pump its stage count, its branch array of rows by columns of units, and its switch, branch, stage and chain cells. The branch, stage and pump scripts of the layout tile the pump named by ``PUMP`` from that entry; ``netlist/pump.tcl`` writes its stage and chain schematics, and the branch's where the pump owns it; the switch's generator draws the cell that a script names from its own sizes file, and ``netlist/switch.tcl`` writes its schematic from the same file; ``bench/pumps.tcl`` adds every pump of the table to the held bench with its inner nodes, capacitance and a ladder start typed out for its stage count; ``bench/decks.tcl`` writes its stopped and start-up decks from the six-stage pump's. The faults dnw_removed and stage_short place their box and strap from the stage geometry of the pump's own switch and branch cells. With the six-stage pump's entry the scripts draw cells identical to those drawn before, but for the timestamp (Magic, 2026-12-25).
- The search, ``make variant-search`` (``study/variant.tcl``), and its table below.
- ``xc_pump_13m56``, clean in DRC and LVS, with its rings checked by ``make check-rings``, its recorded levels at 13.56 MHz (``make warm-13m56``) and its configuration with the held rows of the 1 MHz pump at 13.56 MHz and the faults cap_tenth and dnw_removed.
- The load bench prints the charge that each clock gives out per cycle and the drive power (Benches, Drive power).
- The LEF abstract ``lef/xc_pump_13m56.lef`` (``make lef``) and the datasheet's section on the variant.

The search
----------

Each candidate is a schematic typed out by ``study/variant.tcl``: its switch's fingers carry the drain and source areas and perimeters of the drawn switch (0.145 um of shared diffusion per finger, as the extraction of the drawn switch gives it), and each branch node and stage output carries a wiring estimate read off the extracted netlist of the drawn pump: 61 fF from each branch node to its own clock, taken in proportion to the branch's units, 7 fF to vss, 14 fF to the stage's input, 8 fF to its output and 10 fF between the two branches, and 72 fF from each stage output to vss and 26 fF to the next output. The held bench holds VPP at 1.6 V at 13.56 MHz and 400 mV from the ladder start for 2,000 cycles and reads the current delivered over the last 100, at every corner of the configuration (tt, ss_cold, ff_hot, sf_cold, fs_cold). The same run counts the charge that each clock gives out per cycle, and the drive power is that charge of both clocks times the swing times the frequency.

Finding D3 of the design review measured a loss of 16% to 17% from schematic to extracted pump at cold. To measure the loss of this schematic, the drawn pump (candidate A) ran at 1 MHz at the three cold corners and was set against the extracted pump's held rows of the Figures section of the Benches page: it delivered 168.1 nA, 130.3 nA and 115.2 nA against 167.9 nA, 130.1 nA and 115.2 nA extracted, a loss of 0.2% at most. At 13.56 MHz it delivered 2,128 nA, 178.7 nA, 6,824 nA, 139.9 nA and 152.1 nA at the five corners, against 2,128 nA, 179.0 nA, 6,822 nA, 140.1 nA and 152.2 nA from the extracted pump (below). The drain and source areas and the wiring estimate thus carry the loss that D3 found. A candidate holds when its least current under load, less the greatest loss measured, is at least 110 nA: the 100 nA load and 10% more for mismatch and for what the estimate leaves out. That is 110.2 nA on the schematic.

The runs at 200 mV from the ladder start are printed but not judged: at the cold corners they are still far from settled after 2,000 cycles (the drawn pump reads 2 pA at ss_cold where the extracted pump, from its recorded levels, delivers 323 pA). The pick's open row is judged from its own recorded levels in its sign-off run.

.. include:: generated/variant_search_table.rst

The area is estimated from the tiling procedures: a unit pitch of 26 um, the branch ring, two arrays and the switch ring across with the chain's and pump's rings, and the stage pitch up. It gives 58,650 um2 for the drawn pump against 59,062 um2 drawn, and 57,711 um2 for the pick against 58,118 um2 drawn.

What the search found:

- Three candidates hold: the drawn pump A, nine stages of two units (F, the same area) and the pick G, whose narrower switch takes 1.6% off the area and 14% off the drive at tt (10.98 uW against 12.84 uW) at a least current of 133.9 nA at fs_cold against A's 139.9 nA at sf_cold.
- Every candidate with less capacitance misses. Six stages of three units (B) miss at sf_cold by 6 nA; eight stages of two units (E, 11% less area) hold at ss_cold and sf_cold but miss at fs_cold by 5.9 nA.
- The two slow cold corners pull the switch's fingers apart. Fewer NMOS or more PMOS fingers raise sf_cold and lower fs_cold: on eight stages of two units, 8 and 4 fingers give 123.4 nA and 104.3 nA, 6 and 4 give 155.9 nA and 103.9 nA, 8 and 6 give 157.1 nA and 88.4 nA, and 10 and 4 give 97.1 nA and 99.8 nA. No finger count that was run holds both on eight stages of two units, and on six stages of four units 4 and 4 fingers (T) miss fs_cold by 5 nA.
- A smaller unit cell was not drawn. The nearest arrangements with less capacitance, 36 units (B) and 32 units (E), already miss by about 6 nA, so a branch between three and four units on six stages would have to hold where three units miss by 6 nA, for at most the area of one unit a branch, 12 units in 48.
- Arrays of one row were not run: the switch is taller than one row of units, and with the stage reaching past the switch eight stages of one row of two units would save 2% over E, which misses.

Sign-off
--------

``signoff run signoff/xc_pump_13m56.toml`` ended in SIGNOFF PASS (2026-12-25, 14:53, commit a728852, on six cores with 1,378 s of user and 23 s of system processor time): DRC, LVS, extraction, the LEF abstract, every binding row and held row at the five corners, and the faults cap_tenth (caught by vpp_load) and dnw_removed (caught by LVS). Its figures:

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_cold
   * - vpp_load (V), at least 1.6, read at cycle 100
     - 1.925
     - 1.627
     - 2.156
     - 1.630
     - 1.612
   * - held_load (nA beyond 100 nA), at least 0
     - 1,769
     - 69.46
     - 6,161
     - 63.40
     - 35.13
   * - vpp_open_200mv (V), at least 0.7
     - 0.7035
     - 0.7002
     - 0.7407
     - 0.7002
     - 0.70005
   * - held_open_200mv (nA), at least 0
     - 9.464
     - 0.2818
     - 129.3
     - 0.3381
     - 0.2061
   * - ro_100na (MOhm), stretch
     - 0.190
     - 4.34
     - 0.054
     - 4.20
     - 6.25
   * - start_time (us), stretch
     - 13.4
     - 198.4
     - 4.5
     - 124.5
     - 226.2
   * - leak_stopped (nA), stretch, at most 2
     - 8.99
     - 0.006
     - fails, not latched
     - 0.004
     - fails, not latched
   * - vpp_open_50mv (V), stretch, at least 0.1
     - 0.10004
     - 0.09997
     - 0.10057
     - 0.09999
     - 0.09999
   * - vpp_load_sine (V), stretch, at least 1.6, read at cycle 100
     - 1.683
     - 1.569
     - 1.784
     - 1.562
     - 1.572

The vpp_load and vpp_load_sine figures are readings over cycle 100 after a start at 1.6 V, 7.4 us at 13.56 MHz, taken before the variant settles, not the levels that it settles at (xc_pump datasheet, 13.56 MHz variant). leak_stopped fails at ff_hot and fs_cold, where no stage latches once the clocks stop, as the 1 MHz pump's does at fs_cold (xc_pump datasheet, What is not met).

The Monte Carlo rows: vpp_load_mc read at least 1.857 V over 40 samples at tt (limit 1.5 V), read over cycle 100 after a start at 1.5 V, before the samples settle; and held_load_mc at least 52.4 nA beyond the load over 40 samples at fs_cold (mean 56.5 nA). The extracted pick's settle delivered 136.9 nA at fs_cold into 1.6 V (``make warm-13m56``), where its schematic in the search gave 133.9 nA: with drain and source areas and the wiring estimate the schematic read 2% under the extracted pump there.

Three things in the held bench had to change for 13.56 MHz, each in its own run before this one:

- The held deck read each node's level at the start of a cycle, where at 13.56 MHz the start of the edge lies within the solver's step of the edge itself, and meas found a branch node up to 10 mV into its edge at some cycles and not at others (held runs at tt, 2026-12-25). It now reads the levels half an edge before each cycle starts. The 1 MHz pumps' held rows moved by less than 0.1% (held_open_200mv at ss_cold 0.32312 nA). The test ``held-deck-level-flat`` runs the deck on a stand-in whose levels are flat; it passes with the old reading as well, so it does not catch that error.
- The start's margin below the recorded levels is a share of the clock amplitude at 1 MHz that scales with the period: at 13.56 MHz the pump's charge per cycle and the fall limit are 13.56 times smaller, and with the margin of 1 MHz the branches were still trading its charge in the judged window (1.26 mV against a limit of 447 uV at tt and 400 mV).
- A row may lengthen the first window of its runs (``cycles`` in its at-table; ``held-row-counts-*`` test the count). The held open row at 200 mV runs 400 cycles: in 200 the last stage's branch node at fs_cold was still falling over the judged window (4.1 uV against a limit of 2.37 uV), and over cycles 300 to 400 it moved by 0.4 uV. The Monte Carlo samples run 600 cycles: each starts from the nominal levels and settles where its own mismatch puts it, at 13.56 times less charge a cycle than at 1 MHz. In 80 cycles 29 of 40 samples were refused as still falling (all delivered at least 27.5 nA beyond the load with the greatest fall taken off), in 400 one was (sample 22, 454 uV against 447 uV), and that sample fell by 266 uV in 600 cycles and 153 uV in 800 (the sample's deck run again by hand with ngspice, 2026-12-25).

The levels were recorded again after the first change (``make warm-13m56``, 5,690 s of processor time): every condition at 400 mV and 200 mV settled, and at 50 mV the settle did not converge after eight rounds at ss_cold, sf_cold and fs_cold, nor the sine at fs_cold. The held stretch rows there are refused, and ``signoff/pending`` lists the stretch rows that the variant misses.

Earlier points
--------------

The points below came before the search, without drain and source areas or wiring in the schematic, and are kept as they were written then: the benches now take any stage count, and the search above measured the loss of its schematic in place of the 16% to 18% margin taken here.

The six-stage pump at 13.56 MHz
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

As a first point of the search, the extracted six-stage pump, unchanged, was run at 13.56 MHz with the held bench settled by the Newton settle at each corner (``signoff sim signoff/xc_pump.toml warm --corner C --at vdd=V --at vstart=VPP --at freq=13.56e6``, one run folder a corner, 2026-12-25). The settle's last held run gives the current that the pump delivers into VPP held at the row's level. These levels were not recorded, and no row was judged at 13.56 MHz. The 1 MHz column is the held row of the clean-clone CI of 656fab9 (2026-12-25).

.. list-table::
   :header-rows: 1

   * - Condition
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_cold
   * - 400 mV, VPP 1.6 V, 13.56 MHz (nA)
     - 2,128
     - 179.0
     - 6,822
     - 140.1
     - 152.2
   * - 400 mV, VPP 1.6 V, 1 MHz (nA)
     - 813.2
     - 168.1
     - 460.6
     - 130.2
     - 115.2
   * - 400 mV, VPP 1.5 V, 13.56 MHz (nA)
     - 2,341
     - 199.1
     - 7,424
     - 167.8
     - 174.6
   * - 200 mV, VPP 0.7 V, 13.56 MHz (nA)
     - 11.67
     - 0.403, not settled
     - 158.9
     - 0.325, not settled
     - 0.240
   * - 200 mV, VPP 0.7 V, 1 MHz (nA)
     - 11.60
     - 0.328
     - 171.0
     - 0.323
     - 0.245

At 400 mV the unchanged pump delivers more at 13.56 MHz than at 1 MHz at every corner: 40 nA beyond the 100 nA load at sf_cold, the least, against 30 nA at 1 MHz. The stage's own droop, the load current over the frequency and the branch capacitance, falls from about 10 mV a half cycle at 1 MHz (100 nA over 2 x 1 MHz x 5.1 pF) to 0.7 mV, and at ff_hot each cycle leaves the off PMOS less time to conduct back. So the capacitors can shrink at 13.56 MHz, which is what the search is for; how far, with the margin of finding D3 over the loss from schematic to extracted pump, is not yet run. At 200 mV the settle did not converge at ss_cold (a greatest move of 55.6 mV over a window after eight rounds) nor at sf_cold (19.6 uV), so those two figures are not settled levels.

The drive at 13.56 MHz is 10 uW to 18 uW for the unchanged pump with 100 nA on 10 pF, against 1.0 uW to 4.7 uW at 1 MHz (Benches, Drive power).

First points on the schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The same settle was run on the pump's schematic at 13.56 MHz, 400 mV and VPP held at 1.6 V, on copies of the project whose branch holds four, two or one MIM unit of 25 um by 25 um, and one with two units and the switch halved to 4 NMOS and 2 PMOS fingers (its schematic written by ``netlist/switch.tcl`` from halved sizes), with six stages each (``signoff sim signoff/xc_pump.toml warm --schematic --corner C --at vdd=0.4 --at vstart=1.6 --at freq=13.56e6`` in each copy, 2026-12-25). Every settle converged. Current delivered into VPP held at 1.6 V, against the 100 nA load:

.. list-table::
   :header-rows: 1

   * - Candidate
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_cold
   * - 6 stages, 4 units, 8 and 4 fingers (the drawn pump)
     - 2,415
     - 215.4
     - 7,353
     - 166.7
     - 186.2
   * - 6 stages, 2 units, 8 and 4 fingers
     - 1,376
     - 112.7
     - 3,455
     - 82.2
     - 87.1
   * - 6 stages, 2 units, 4 and 2 fingers
     - 1,208
     - 107.7
     - 3,677
     - 83.3
     - 93.1
   * - 6 stages, 1 unit, 8 and 4 fingers
     - 523.9
     - 34.2
     - 880.8
     - 21.7
     - 23.8
   * - 7 stages, 2 units, 8 and 4 fingers
     - 1,704
     - 144.3
     - 4,447
     - 126.4
     - 119.1
   * - 8 stages, 2 units, 8 and 4 fingers
     - 1,967
     - 170.1
     - 4,988
     - 167.7
     - 149.2, not settled
   * - 8 stages, 1 unit, 8 and 4 fingers
     - 802.6
     - 56.2
     - 2,085
     - 52.1
     - 42.6

The rows of seven and eight stages ran on copies in which the chain netlist was written by ``netlist/chain.tcl`` for that count, and the held bench's list of inner nodes, its ladder start and its inner capacitance (``bench/pumps.tcl``, ``bench/ladder_xc_pump.spice``) were edited by hand in the copy for that count; the project's benches still take six stages only. At eight stages and two units the settle at fs_cold had not converged after eight rounds (a greatest move of 454 uV over a window), so its figure is not a settled level.

For the drawn pump the extracted layout delivers 16% less than its schematic at sf_cold (140.1 nA against 166.7 nA), 17% less at ss_cold and 18% less at fs_cold, the loss that finding D3 measured at 360 mV and 1 MHz. With six stages, half the capacitance already misses 100 nA on the schematic at sf_cold and fs_cold, and halving the switch does not mend it, as the issue's feasibility run found. A smaller pump at 13.56 MHz therefore needs a seventh or eighth stage. Keeping the 16% to 18% loss as the margin, a schematic candidate must deliver at least 122 nA at each cold corner: seven stages of two units miss that at fs_cold (119.1 nA) and sf_cold lies close (126.4 nA), while eight stages of two units hold it at ss_cold and sf_cold (170.1 nA and 167.7 nA) and probably at fs_cold, where the settle did not converge. That pump holds 32 units of capacitance against the drawn pump's 48, with two more switches; its area, its extraction and the rest of the search (the unit cell, the switch fingers, drain and source areas and a wiring estimate in the schematic) are not yet run, and the benches must first take the stage count as a parameter.

