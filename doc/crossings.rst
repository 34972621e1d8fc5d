Corner crossings
================

The pump is signed off at tt, ss_cold, ff_hot, sf_cold and fs_cold. The kit can make more corners than these, and the NMOS and PMOS of a latch set each other's gate drive and leakage, so the skewed processes matter. ``make crossings`` runs the pump's load and open rows and their held-output rows on the extracted layout at every other crossing of process, temperature and passives, and the signed-off corners at the lower clock amplitudes of 360 mV (load) and 180 mV (open). It runs outside CI, with one run folder per worker under ``build/crossings``, and writes the table below.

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
   * - fs_room, fs_hot
     - fs
     - 27 C, 85 C
     - low

The rows are the locked load and open rows (load.vpp at least 1.6 V at 100 nA, open.vpp at least 0.7 V at 200 mV) and the held rows behind them (held.inet_na at least 0, ``doc/bench.rst``). At the lower amplitudes the same rows run with vdd of 0.36 V and 0.18 V.

The sf_cold miss
----------------

The delivered currents in this section come from warm runs of the held bench, which averaged the source current with ``meas`` and read high by up to about 14 nA at 400 mV (``doc/bench.rst``). The first switch, of 8 NMOS and 2 PMOS fingers of 10 um, was run held at 1.6 V and 400 mV at every corner and crossing by the warm bench (``signoff sim`` of the warm bench on ``signoff/xc_pump.toml`` and ``signoff/crossings.toml``, 1,000-cycle rounds until settled, on 2026-12-24). It delivered less than the 100 nA load only at sf_cold:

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

The fs_cold corner
------------------

With the drawn switch, the crossing with the least margin is fs_cold (fs, -20 C, low passives). Held at 1.6 V with 100 nA, it delivers 15.2 nA beyond the load, half the 30.2 nA of sf_cold, and held at 1.5 V it delivers 131.2 nA against 153.8 nA at sf_cold (``make warm`` of 2026-12-24). fs_cold therefore joins ``signoff/xc_pump.toml`` as a signed-off corner, with levels recorded for every condition that a row reads there, and the held Monte Carlo row moves to it. In ``signoff run signoff/xc_pump.toml`` of 2026-12-24 it is the worst corner of every binding row that holds VPP at a level: 1.648 V at 100 nA against 1.6 V, 0.701 V open at 200 mV against 0.7 V, 15.2 nA on the held load row and 0.245 nA on the held open row at 200 mV. Note that the open row at 200 mV is met there by only 1 mV.

The 360 mV load crossing
------------------------

At 360 mV the drawn switch delivers 42.8 nA at ss_cold and 31.5 nA at sf_cold into VPP held at 1.6 V on the extracted layout (warm runs of the held bench, 2026-12-24), so the load row misses at this amplitude. fs_cold, signed off later, misses it as well (1.36 V at 100 nA, and 28.1 nA delivered into 1.6 V, in the results below). At 1.6 V each stage must rise by 267 mV, which leaves a peak drop of about 49 mV across the switches at 360 mV against 87 mV at 400 mV, and the subthreshold current falls with both the gate drive and the drop. Three attempts were recorded:

.. list-table::
   :header-rows: 1

   * - Attempt
     - ss_cold (nA)
     - sf_cold (nA)
   * - Model, the best of 4, 8, 12, 16, 24 or 32 NMOS and 2, 4, 6, 8, 12 or 16 PMOS fingers of 10 um
     - 46.6 (12 N, 4 P)
     - 55.9 (4 N, 12 P)
   * - Schematic held at 1.6 V, 1000 cycles, 8 N and 4 P (the drawn size)
     - 51.3
     - 37.3
   * - Schematic held at 1.6 V, 1000 cycles, 12 N and 4 P, 12 N and 8 P, 4 N and 12 P
     - 53.0, 55.0, (not run)
     - (not run), 47.1, 89.9

``make reach`` runs ``study/reach.tcl`` for the model and ``model/confirm.tcl`` with ``hold=1.6 vdd=0.36`` for the schematic (run of 2026-12-24). The best figure is 55.0 nA at ss_cold on the schematic, with 12 NMOS and 8 PMOS fingers. A wider switch adds gate capacitance to every branch node and lowers alpha, which takes back most of what its width gives, so no size that was tried reaches 100 nA at 1.6 V at ss_cold and 360 mV, in the model or on the schematic. The 360 mV load crossing therefore stays out of the configuration and is listed under ``seglatch:study:crossings`` in ``signoff/pending`` with its best figure.

Stopped clocks at fs_cold
-------------------------

The stopped bench is not a row of the crossings, but it was run at sf_cold, fs_cold and ss_hot on the extracted pump of the drawn switch (``signoff sim`` of the stopped bench on ``signoff/crossings.toml``, 2026-12-24). Every stage latched at sf_cold (263.6 mV, 0.0056 nA) and at ss_hot (263.5 mV, 25.2 nA). At fs_cold no stage latched: the DC solution put both branch nodes of stage 6 at 1.594 V, and a transient hold of 2000 cycles with the clocks stopped, started from the latched levels, fell from a latch of 400 mV to 0 mV. With the fast PMOS and slow NMOS of fs at -20 C, the two inverters of a stage, which run from the 267 mV between its input and output, have no trip point inside that step, so the stage has no second stable state. The stopped bench therefore prints no leakage at fs_cold, and since fs_cold joined the signed-off corners the sign-off run prints the stretch row leak_stopped as not measured there; the unlatched pump fails that row (xc_pump datasheet, What is not met).

Results
-------

The table below was written by ``make crossings`` on 2026-12-24, on the extracted pump of the drawn switch and the recorded levels of ``netlist/xc_pump.warm`` from the Newton settle. The runs use benches of ``signoff/crossings.toml`` that no row reads, so that a run which misses still ends and its figure is judged by the study. 45 of the 52 rows are met. Six misses are the load row and its held row at 360 mV at ss_cold, sf_cold and fs_cold, described above. The seventh is the held open row at 180 mV at fs_cold, which is not measured: its held run is refused because the branch nodes xs3.a and xs6.b fall by up to 18.5 uV over the window against a limit of 16 uV, although the open bench there reads 0.7003 V. The two branch nodes of each stage move apart. From the same start, ngspice runs of the same deck with 1,200 and 2,400 cycles fell by up to 34 uV and 17 uV over their last window, so at fs_cold and 180 mV the latches are still settling after 2,400 cycles. Every crossing at 400 mV and 200 mV, and every other signed-off corner at 180 mV, holds every row. Against the previous table, which was read from the levels of the earlier warm bench, five held figures moved in their last digit (0.1392 nA to 0.1393 nA at ss_cold and 180 mV, for example), and fs_cold moved from the crossings to the signed-off corners.

.. include:: generated/crossings_table.rst

Mismatch
--------

``make mc400`` runs 400 mismatch samples of the held load row (VPP held at 1.5 V, 100 nA, 400 mV) at tt and at the signed-off corner with the least margin on that row, fs_cold, outside CI. A sample below 0 nA could not hold VPP at 1.5 V. The table below is from the run of 2026-12-24 on the extracted pump of the drawn switch and the levels of the Newton settle, which took 17 minutes of wall time on eight cores (5,148 s of processor time), shared with other runs. Every sample of both corners holds VPP at 1.5 V. At fs_cold the least sample lies 3.2 sigma below the mean and still delivers 27.7 nA more than the load. ``doc/generated/mc400_samples.txt`` holds every sample's margin.

.. include:: generated/mc400_table.rst
