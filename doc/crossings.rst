Corner crossings
================

The pump is signed off at tt, ss_cold, ff_hot and sf_cold. The kit can make more corners than these, and the NMOS and PMOS of a latch set each other's gate drive and leakage, so the skewed processes matter. ``make crossings`` runs the pump's load and open rows and their held-output rows on the extracted layout at every other crossing of process, temperature and passives, and the signed-off corners at the lower clock amplitudes of 360 mV (load) and 180 mV (open). It runs outside CI, with one run folder per worker under ``build/crossings``, and writes the table below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Temperature
     - Passives
   * - ss_cold_high
     - ss
     - -20 C
     - high
   * - ff_hot_high
     - ff
     - 85 C
     - high
   * - ss_hot
     - ss
     - 85 C
     - low
   * - ff_cold
     - ff
     - -20 C
     - low
   * - sf_cold, sf_room, sf_hot
     - sf
     - -20 C, 27 C, 85 C
     - low
   * - fs_cold, fs_room, fs_hot
     - fs
     - -20 C, 27 C, 85 C
     - low

The rows are the locked load and open rows (load.vpp at least 1.6 V at 100 nA, open.vpp at least 0.7 V at 200 mV) and the held rows behind them (held.inet_na at least 0, ``doc/bench.rst``). At the lower amplitudes the same rows run with vdd of 0.36 V and 0.18 V.

The sf_cold miss
----------------

The first switch, of 8 NMOS and 2 PMOS fingers of 10 um, was run held at 1.6 V and 400 mV at every corner and crossing by the warm bench (``signoff sim`` of the warm bench on ``signoff/xc_pump.toml`` and ``signoff/crossings.toml``, 1,000-cycle rounds until settled, on 2026-12-24). It delivered less than the 100 nA load only at sf_cold:

.. list-table::
   :header-rows: 1

   * - Corner
     - Delivered at 1.6 V (nA)
   * - sf_cold
     - 76.0
   * - fs_cold
     - 144.8
   * - ss_cold
     - 146.8
   * - ss_cold_high
     - 172.8
   * - fs_room
     - 450.6
   * - sf_room
     - 470.2
   * - ff_cold
     - 552.8
   * - ff_hot
     - 593.8
   * - tt
     - 841.5
   * - fs_hot
     - 885.4
   * - ss_hot
     - 923.8
   * - ff_hot_high
     - 950.2
   * - sf_hot
     - 952.7

The 200 mV rows of the first switch were not run at the crossings. The kit's sf corner has the slowest pfet_01v8_lvt: its fitted Is0 at -20 C is 1.17e-14 A/um against 7.50e-14 A/um at ss_cold, while its NMOS is faster than at ss_cold (5.33e-14 A/um against 6.03e-15 A/um). The model puts 99% of the switch drop Vd on the PMOS at sf_cold, against 37% at ss_cold. The miss is therefore the forward current of the PMOS, not the reverse leakage of an off device, and the mend is a wider PMOS (``doc/model.rst``).

The PMOS width is bounded from above at ff_hot, where the off PMOS sits at a gate drive of about 0 V and leaks back part of the charge. Held at 1.6 V on the schematic, ff_hot delivered 604 nA, 478 nA and 418 nA with 2, 4 and 6 PMOS fingers (``make confirm``). The switch is now drawn with 8 NMOS and 4 PMOS fingers. On the extracted layout, held at 1.6 V, it delivers 130.9 nA at sf_cold, 129.3 nA at fs_cold, 168.7 nA at ss_cold and 474.0 nA at ff_hot, so sf_cold holds and joins the configuration as a signed-off corner.

Results
-------

.. include:: crossings_table.rst

Mismatch
--------

``make mc400`` runs 400 mismatch samples of the held load row (VPP held at 1.5 V, 100 nA, 400 mV) at tt and at the signed-off corner with the least margin, outside CI. A sample below 0 nA could not hold VPP at 1.5 V.

.. include:: mc400_table.rst
