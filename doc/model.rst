Switch model and sizing
=======================

The switches of the pump are sized by the subthreshold model of "Modeling of Cross-Coupled AC–DC Charge Pump Operating in Subthreshold Region" (Section 2, equation (13)), with the drawn switch's own parameters at every corner and crossing. The sizing is then checked by holding VPP of the six-stage pump at 1.6 V, because the model reads low and leaves out the leakage that bounds the PMOS at ff_hot.

Parameters
----------

``make model`` runs ``signoff extract`` on ``xc_switch`` and ``xc_branch``, then ``model/sweep.tcl``, which runs ``bench/switch_dc.sp`` and ``bench/alpha.sp`` at each corner in its own folder under ``build/model``, and ``model/extract.tcl``, which writes ``model/params.tcl``. Every corner of these runs, with its process, passives, temperature and clock amplitude, is read from ``signoff/crossings.toml``, which includes the pump's configuration and the locked limits file, so the model runs at exactly the corners that sign-off and the crossings study use. The fit is

  Id = Is0 W exp(Vgs/VT) exp(Vds/(eta VT)) (1 - exp(-Vds/VT))

by least squares on ln(Id), for Vgs from 0.10 V to 0.35 V and Vds from 0.05 V to 0.30 V. M1 is measured with in at 0 V and out tied to a, so that M3 carries nothing, and M3 with out at 0.5 V and in tied to a. The coupling alpha is measured on the extracted switch with two extracted branch arrays, biased as stage 6 at 1.6 V, by stepping the two clocks 0.4 V apart in 1 ns. The branch capacitance comes from charging a lone extracted array by 1 pC.

The values below are copied from ``model/params.tcl`` as committed, from the drawn switch of 8 NMOS fingers and 4 PMOS fingers of 10 um, at the signed-off corners and at every crossing of ``doc/crossings.rst``. The fit does not depend on the width, which divides out of Is0, but alpha does. The rms error of ln(Id) is at most 0.12 at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - NMOS Is0 (A/um)
     - NMOS VT (mV)
     - PMOS Is0 (A/um)
     - PMOS VT (mV)
     - alpha
     - Cbranch (pF)
   * - tt
     - 5.72e-13
     - 35.9
     - 2.72e-10
     - 51.5
     - 0.944
     - 5.13
   * - ss_cold
     - 6.03e-15
     - 30.1
     - 7.5e-14
     - 32.7
     - 0.940
     - 4.54
   * - ff_hot
     - 2.9e-11
     - 44.1
     - 8.32e-08
     - 99.4
     - 0.928
     - 4.54
   * - ss_cold_high
     - 6.03e-15
     - 30.1
     - 7.5e-14
     - 32.7
     - 0.952
     - 5.75
   * - ff_hot_high
     - 2.9e-11
     - 44.1
     - 8.32e-08
     - 99.4
     - 0.943
     - 5.75
   * - ss_hot
     - 7.72e-12
     - 43.2
     - 6.53e-10
     - 57.7
     - 0.935
     - 4.54
   * - ff_cold
     - 3.5e-14
     - 30.2
     - 2.16e-10
     - 48.9
     - 0.939
     - 4.54
   * - sf_cold
     - 5.33e-14
     - 30.2
     - 1.17e-14
     - 31.7
     - 0.939
     - 4.54
   * - sf_room
     - 1.77e-12
     - 36.3
     - 1.92e-12
     - 39.7
     - 0.937
     - 4.54
   * - sf_hot
     - 3.9e-11
     - 44.3
     - 1.75e-10
     - 53.0
     - 0.934
     - 4.54
   * - fs_cold
     - 4.12e-15
     - 30.2
     - 1.23e-09
     - 55.9
     - 0.940
     - 4.54
   * - fs_room
     - 1.87e-13
     - 35.7
     - 2.09e-08
     - 78.1
     - 0.935
     - 4.54
   * - fs_hot
     - 5.8e-12
     - 43.2
     - 2.29e-07
     - 122.4
     - 0.924
     - 4.54

Note that the NMOS has almost no drain-induced barrier lowering at L = 0.35 um, so the output resistance of the model comes from the PMOS. Note also that the PMOS is not in subthreshold at 0.37 V of gate drive at tt and ff_hot (VT of the fit is 51 mV and 99 mV there), so the model is only a guide at those corners.

Model
-----

``model/xcmodel.tcl`` solves equation (13) for Ipp at a given Vpp. It differs from the reference in the ways the design review asked for:

- The chain has 6 steps from vss to vpp, so Vpp is divided by 6, not N+1.
- Vdd is scaled by alpha = Cbranch/(Cbranch + Cnode). When the widths change, the wiring part of Cnode stays and the device part scales with the summed switch width.
- The NMOS and PMOS each have their own parameters, and the drop Vd is split between them so that both carry the same current, instead of half each.
- The solver bisects on a logarithmic scale from a floor of 1e-18 A, where the right-hand side must exceed Ipp, to the current at which Vd falls to zero. Zero current is returned only where Vd is zero or less at the floor, and an answer below the floor is an error.

The conduction angle depends on the drive. For a sine, equation (3) is used, with an angle of pi where its argument falls below -1. The binding rows use trapezoidal clocks, whose peak holds over the whole half cycle but the two 20 ns edges, so the switch conducts over that flat part and the angle is pi (1 - 2 f tedge). The sizing uses the trapezoid. With equation (3) no width reaches more than about 25 nA at 1.6 V at ss_cold, because a wider switch lowers alpha faster than it adds current, which agrees with the design review's finding that the sine row is out of reach.

The model's drain factor is (1 - exp(-Vds/VT)) of each device. For two equal devices sharing Vd equally this is (1 - exp(-Vd/(2 VT))), where the reference's (13) prints exp(-Vd/VT).

Sizing
------

``make size`` runs ``model/size.tcl`` on ``model/params.tcl``. It searches even finger counts of 10 um from 2 to 40 for each device, and takes the smallest summed width whose current at 1.6 V and over the whole curve from 0 V is at least 110 nA at every corner and crossing. The run of 2026-12-24 found no sizing that meets 110 nA everywhere, and printed its best, and the drawn switch:

.. list-table::
   :header-rows: 1

   * - Corner
     - Model's best, 12 NMOS and 6 PMOS fingers (nA)
     - Drawn, 8 NMOS and 4 PMOS fingers (nA)
     - Drawn, NMOS share of Vd
   * - tt
     - 348.4
     - 345.2
     - 95%
   * - ss_cold
     - 109.9
     - 106.2
     - 83%
   * - ff_hot
     - 395.1
     - 430.7
     - 96%
   * - sf_cold
     - 91.2
     - 88.4
     - 3%
   * - fs_cold
     - 89.2
     - 85.3
     - 100%
   * - ss_cold_high
     - 140.1
     - 130.4
     - 83%
   * - ff_cold
     - 230.2
     - 227.9
     - 99%
   * - sf_room
     - 277.1
     - 278.4
     - 15%
   * - fs_room
     - 221.3
     - 217.9
     - 100%

The model reads low. Against the current that the extracted pump of the first switch (8 NMOS and 2 PMOS fingers) delivers with VPP held at 1.6 V (``doc/crossings.rst``), the model gives 0.42 of it at tt, 0.72 at ss_cold, 0.75 at ff_hot, 0.81 at sf_cold and 0.62 at fs_cold, within the factor of two to three that the reference reports. Its shares of Vd are the useful part: the PMOS carries 97% of Vd at sf_cold, where the kit's PMOS is slowest, and the NMOS 100% at fs_cold. A wider NMOS lowers alpha faster than it adds current at fs_cold, which is why no sizing meets 110 nA in the model there.

The drawn size was therefore chosen from the model's shares and confirmed by holding VPP at 1.6 V. The PMOS was doubled to mend sf_cold, and the NMOS kept at 8 fingers for fs_cold and alpha.

Check by simulation
-------------------

``model/confirm.tcl`` simulates the six-stage pump on the schematic with any switch size. It builds the pump from the cells of ``netlist/`` with a trial switch in place of ``xc_switch``, and starts it from the ladder of ``bench/ladder_xc_pump.spice``, in which no branch holds charge to give. With ``hold=1.6`` it holds VPP at 1.6 V for 1,000 cycles and prints the current delivered over the last 100. ``make confirm`` runs the trials below (run of 2026-12-24 18:58, 53 s on eight cores). It counts the delivered charge with the held bench's count (``bench/count.spice``). The first run of these trials averaged the source current with ``meas`` instead, and the benches page gives both readings of every trial.

.. list-table::
   :header-rows: 1

   * - NMOS fingers
     - PMOS fingers
     - sf_cold (nA)
     - fs_cold (nA)
     - ss_cold (nA)
     - ff_hot (nA)
   * - 8
     - 2
     - 87.4
     -
     -
     - 602.1
   * - 8
     - 3
     - 122.5
     -
     -
     - 516.4
   * - 8
     - 4
     - 152.4
     - 142.8
     - 197.1
     - 482.3
   * - 8
     - 6
     - 199.5
     -
     -
     - 423.9
   * - 6
     - 4
     - 171.9
     - 127.7
     - 184.1
     -
   * - 10
     - 4
     - 134.3
     -
     -
     - 293.5

At ff_hot the PMOS that should be off sits at a gate drive of about 0 V and leaks back part of the forward charge, so the current at 1.6 V falls as the PMOS widens: 602 nA, 516 nA, 482 nA and 424 nA for 2, 3, 4 and 6 fingers. Equation (13) has no reverse current and cannot show this. A wider NMOS costs ff_hot more still (294 nA with 10 fingers). The drawn 8 NMOS and 4 PMOS fingers balance sf_cold against fs_cold, and leave ff_hot with four times the load. At ff_hot_high the same switch delivers 835 nA.

The misses of the sizing were the forward current of a slow device, not the reverse current of an off one (``doc/crossings.rst``), so no reverse term was added to ``model/xcmodel.tcl``. The model's VPP at 110 nA at ff_hot therefore still lies far above the extracted pump's.

On the extracted layout
-----------------------

With VPP held at 1.6 V, the extracted pump of the drawn switch delivers 130.9 nA at sf_cold, 129.3 nA at fs_cold, 168.7 nA at ss_cold, 817.4 nA at tt, 474.0 nA at ff_hot and 823.3 nA at ff_hot_high (warm runs of the held bench, 2026-12-24), at least 110 nA at every one. Those runs averaged the source current with ``meas``, which read high by up to about 14 nA at 400 mV (``doc/bench.rst``). The held bench now counts the delivered charge, and at fs_cold it reads 115.2 nA, still above 110 nA (``make crossings``, the held_load row, 15.2 nA over the load).

``make load110`` runs the load bench at every corner with its load at 110 nA instead of 100 nA, on the extracted pump, from VPP = 1.6 V and the recorded levels (``doc/bench.rst``), and writes ``tests/cases/extracted_load_110na.txt``. The tests model-vs-extracted-ss-cold and model-vs-extracted-ff-hot compare the model's VPP at 110 nA with it within 0.15 V, and stand as listed misses in ``tests/misses``.

Reference conditions
--------------------

The reference compares the short-circuit current Isc, the output resistance Ro and the open-circuit voltage Voc of its 24-stage pump between SPICE, measurement and its model (13) at three conditions, and reports agreement within a factor of 2 to 3. Its Voc is Ro times Isc, the linear intercept, and not the level at which the pump stops delivering. This pump has 6 steps where the reference has 25, so the output voltages are scaled by 6/25, and the conditions become (400 mV, 0.6 V), (200 mV, 0.24 V) and (50 mV, 0.048 V).

``make study`` runs ``study/model_study.tcl``, which prints the model's three figures beside those of the extracted pump at each condition, at the corners tt, ss_cold, ff_hot and sf_cold (fs_cold, signed off later, is not among them), and for both the trapezoid and the sine drive. It gates nothing. A run that fails or prints no current is shown as failed, never as a number, and the script then exits non-zero. If a study breaks off, ``tclsh study/model_study.tcl -resume 1`` keeps every run whose folder holds a finished run of the same command.

Each figure comes from three held levels of VPP. Isc is the current at 0 V, Ro is the chord between the scaled Vpp less 5% and plus 5%, and Voc is Ro times Isc. The model is solved at the same three levels. Each level of the extracted pump is one held run, ``tclsh bench/held.tcl ladder`` through ``signoff sim signoff/study.toml study``, in its own folder under ``build/study``, two runs at a time with one ngspice thread each. The run is the held deck of the sign-off rows: it holds VPP with a source, counts the delivered charge (``bench/count.spice``) and starts every inner node from the pump's ladder (``bench/ladder_xc_pump.spice``) for the held level, in which no branch holds charge to give. A current that has not settled therefore reads low.

The current is counted over the last quarter of a fixed count of cycles and compared with the quarter before it. A simulated figure that moved by more than 1% between the two is marked unsettled in the table. The counts were chosen from single runs measured first, which took about 0.035 s a cycle at 200 mV and 50 mV and 0.07 s a cycle at 400 mV.

.. list-table::
   :header-rows: 1

   * - Condition
     - Cycles at tt and ff_hot
     - Cycles at ss_cold and sf_cold
   * - 400 mV
     - 400
     - 400
   * - 200 mV
     - 1,600
     - 4,000
   * - 50 mV
     - 2,400
     - 4,000

The deck counts the charge that the source takes on a 1 fF capacitor fed by a current-controlled source, and reads the count at the start of whole cycles. The capacitor is integrated by the same rule as the pump's own charges, so the count is exact whatever steps ngspice takes. An average of the source current by ``meas`` is not exact, because the first step after each clock edge is a backward Euler step that the trapezoidal sum of ``meas`` does not match. On the stand-in pump of the test study-deck-count, which feeds 2 pA into VPP beside 1 pF of clock coupling at 50 mV, ``meas`` reads 1.49 nA with trapezoids and -1.66 pA with sines, where the count gives 2.000 pA.

The table comes from a second ``make study`` on 2026-12-24, which ran all 72 runs again after the study's runs moved to the held bench's ladder mode (``bench/held.tcl ladder``), and none failed. Its printout, with its time, was lost when the machine restarted. The first run of the day took 51 minutes (3,057 s) on two workers. Between the two runs the share that the current moved over the last window changed by small amounts (Isc at tt and 50 mV from 0.0018% to 0.0021%, for example). One ratio moved, from 2.27 to 2.26 at sf_cold and 200 mV with trapezoids, and three unsettled figures at 50 mV moved in their last digit (8.69e+05 to 8.68e+05, -1.83 to -1.82 and -4.11 to -4.1). Every other figure stayed the same to the digits shown. A ratio is the model's figure over the simulated one. "Not falling" means that the current at the higher level was not below the one at the lower level, so no Ro can be formed.

.. include:: generated/study_table.rst

With trapezoids at 50 mV, the model lies within the reference's factor of three at tt and ff_hot in all three figures. Its Isc is 1.8 and 2.3 times the simulated one, its Ro 1.3 and 1.2 times and its Voc 2.3 and 2.7 times. The simulated Isc at tt was still rising by 1.7% per window, so its ratio of 1.8 is an upper bound. At 200 mV the model's Isc lies within three at every corner (0.40 to 0.71 of the simulation), but its Ro is 3.3 to 16 times the simulated one and its Voc 2.4 to 8.7 times, within three only at sf_cold. At 400 mV only Voc at sf_cold lies within three (2.2). There the model's Isc is 3.1 to 4.0 times too low and its Ro 8.8 to 55 times too high.

The model's Isc at 400 mV is held down by the ripple term of equation (6), which takes 27 mV to 148 mV off its gate drive at its own current. Without that term the model gives 3.5 uA at tt and 19 uA at ff_hot, above the simulated 1.45 uA and 2.10 uA, and 0.30 uA and 0.48 uA at ss_cold and sf_cold, still below the simulated 0.47 uA and 0.61 uA. The ripple term therefore accounts for the shortfall at tt and ff_hot, but not for all of it at the cold corners.

The model depends on Vpp only through the drain factor (1 - exp(-Vds/VT)) and the small drain-induced barrier lowering of each device. At 50 mV each switch drops about one VT, the drain factor is steep, and the model's Ro comes within 1.3 of the simulation. At 200 mV and 400 mV the drops are several VT, so the model is nearly a current source, with Ro of 26 MOhm to 14 GOhm against 1.9 MOhm to 1.4 GOhm simulated. Because the model reads Isc low and Ro high, the two errors partly cancel in Voc, as the reference also found.

With sines the model misses by more than three at every point but two, Isc at ff_hot and 400 mV (0.52) and Voc at sf_cold and 400 mV (2.0). Equation (3) ties the conduction angle to the charge delivered, so where the peak current is small the angle is small too, and the model's current at 200 mV and 50 mV is 1/3 to 1/3,000 of the simulated one. The angle also widens as Vd falls, so the model's current rises with Vpp at tt, ss_cold and ff_hot at 400 mV and 200 mV, and it has no Ro there. The simulated current rises too at ss_cold and 400 mV (102.0 nA at 0.57 V and 105.5 nA at 0.63 V), so no Ro is formed on either side there.

At ss_cold and sf_cold the bounded runs do not settle at 200 mV and 50 mV. At 200 mV their currents still moved by 2.7% to 23% per window, and they read low. At 50 mV the held current is still negative after 4,000 cycles, because the inner nodes are still filling from the ladder start. They must take up about 1.4 pC (twelve branches of 4.5 pF by about 25 mV), which at a few picoamperes takes some hundred thousand cycles. Those rows give no ratio, and the comparison at 50 mV rests on tt and ff_hot alone.

The model therefore agrees with the extracted pump as closely as the reference's model agrees with its own SPICE only with trapezoids at 50 mV, and in Isc at 200 mV. Elsewhere it gives the order of the current under trapezoids, but not Ro, and under sines it is no guide at 200 mV and below.
