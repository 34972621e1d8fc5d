13.56 MHz variant
=================

The variant ``xc_pump_13m56`` is not built yet. Its rows are the pump's own with the clocks at 13.56 MHz, in the locked limits file of the variant, and it is to be chosen by a search on the schematic over stage count, capacitor units per branch and switch fingers for the least area that holds every row at the pump's five corners, then tiled, extracted and signed off. This page holds what has been run toward it so far.

What is built
-------------

- The clock include takes the frequency as a parameter, with each edge 2% of the period, and every bench of the pump reads it (Benches, the opening section). The held driver takes the period of its fall limit from the frequency, so a held run and the Newton settle run at 13.56 MHz as they do at 1 MHz.
- The load bench prints the charge that each clock gives out per cycle and the drive power (Benches, Drive power).
- The faults dnw_removed and stage_short are placed from the stage geometry (Design review findings, D5, in part).

The six-stage pump at 13.56 MHz
-------------------------------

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
-----------------------------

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

Not built yet
-------------

The schematic search with drain and source areas and a wiring estimate, the pick with its margin, the tiled cell, its recorded levels, ``signoff/xc_pump_13m56.toml`` with its held rows and the faults cap_tenth and one deep n-well removed, and the variant's datasheet section. seglatch:later:13m56 stays in ``signoff/pending`` until the variant is signed off.
