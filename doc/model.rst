Switch model and sizing
=======================

The switches of the pump are sized by the subthreshold model of "Modeling of Cross-Coupled AC–DC Charge Pump Operating in Subthreshold Region" (Section 2, equation (13)), with the drawn switch's own parameters. The sizing is then checked by simulating the six-stage pump, because the model leaves out the leakage that limits the pump at ff_hot.

Parameters
----------

``make model`` runs ``signoff extract`` on ``xc_switch`` and ``xc_branch``, then ``model/sweep.tcl``, which runs ``bench/switch_dc.sp`` and ``bench/alpha.sp`` at each corner in its own folder under ``build/model``, and ``model/extract.tcl``, which writes ``model/params.tcl``. The fit is

  Id = Is0 W exp(Vgs/VT) exp(Vds/(eta VT)) (1 - exp(-Vds/VT))

by least squares on ln(Id), for Vgs from 0.10 V to 0.35 V and Vds from 0.05 V to 0.30 V. M1 is measured with in at 0 V and out tied to a, so that M3 carries nothing, and M3 with out at 0.5 V and in tied to a. The coupling alpha is measured on the extracted switch with two extracted branch arrays, biased as stage 6 at 1.6 V, by stepping the two clocks 0.4 V apart in 1 ns. The branch capacitance comes from charging a lone extracted array by 1 pC.

The values below are those of ``model/params.tcl`` as committed, from the drawn switch of 8 NMOS fingers and 2 PMOS fingers of 10 um.

.. list-table::
   :header-rows: 1

   * - Corner
     - Device
     - Is0 (A/um)
     - VT (mV)
     - 1/eta
     - rms of ln(Id)
   * - tt
     - NMOS
     - 5.72e-13
     - 35.9
     - 0.0074
     - 0.035
   * - tt
     - PMOS
     - 2.72e-10
     - 51.5
     - 0.120
     - 0.101
   * - ss_cold
     - NMOS
     - 6.03e-15
     - 30.1
     - 0.0162
     - 0.027
   * - ss_cold
     - PMOS
     - 7.50e-14
     - 32.7
     - 0.112
     - 0.074
   * - ff_hot
     - NMOS
     - 2.90e-11
     - 44.1
     - -0.0059
     - 0.048
   * - ff_hot
     - PMOS
     - 8.32e-08
     - 99.4
     - 0.081
     - 0.088

.. list-table::
   :header-rows: 1

   * - Corner
     - alpha
     - Cbranch (pF)
     - Cnode (fF)
     - of which wiring (fF)
   * - tt
     - 0.950
     - 5.13
     - 271
     - 42
   * - ss_cold
     - 0.947
     - 4.54
     - 257
     - 42
   * - ff_hot
     - 0.937
     - 4.54
     - 306
     - 42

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

``make size`` runs ``model/size.tcl`` on ``model/params.tcl``. It searches even finger counts of 10 um from 2 to 40 for each device, and takes the smallest summed width whose current at 1.6 V and over the whole curve from 0 V is at least 110 nA at every corner. The run of 2026-12-23 printed:

.. list-table::
   :header-rows: 1

   * - Sizing
     - Corner
     - alpha
     - Ipp at 1.6 V (nA)
     - Vpp at 110 nA (V)
     - NMOS share of Vd
     - PMOS share of Vd
   * - model's choice, 12 NMOS and 4 PMOS fingers
     - tt
     - 0.926
     - 352.6
     - 2.081
     - 93%
     - 7%
   * -
     - ss_cold
     - 0.922
     - 111.1
     - 1.619
     - 72%
     - 28%
   * -
     - ff_hot
     - 0.907
     - 407.8
     - 2.029
     - 94%
     - 6%
   * - drawn, 8 NMOS and 2 PMOS fingers
     - tt
     - 0.950
     - 350.9
     - 2.135
     - 91%
     - 9%
   * -
     - ss_cold
     - 0.947
     - 106.2
     - 1.510
     - 63%
     - 37%
   * -
     - ff_hot
     - 0.937
     - 444.6
     - 2.100
     - 91%
     - 9%

The model finds the NMOS to be the weaker device at every corner, against the design review's reading that the PMOS carries most of the drop at ss_cold. The extracted sweep agrees with the model: at 0.37 V of gate drive and 0.1 V of drain voltage, M1 carries 103 nA and M3 carries 510 nA at ss_cold with 80 um each.

Check by simulation
-------------------

``model/confirm.tcl`` simulates the six-stage pump on the schematic with any switch size, at a 110 nA load, for 100 cycles from VPP = 1.6 V, and prints the mean VPP of the last 5 cycles. It builds the pump from the cells of ``netlist/`` with a trial switch in place of ``xc_switch``, and starts it from the ladder of ``bench/pump.spice``, in which no branch holds charge to give. ``make confirm`` ran the table below on 2026-12-24.

.. list-table::
   :header-rows: 1

   * - NMOS fingers
     - PMOS fingers
     - tt (V)
     - ss_cold (V)
     - ff_hot (V)
   * - 12
     - 4
     - 2.154
     - 1.785
     - 1.613
   * - 8
     - 2
     - 2.212
     - 1.715
     - 1.767
   * - 6
     - 2
     -
     - 1.707
     - 1.810

The model's choice only just holds 1.6 V at ff_hot. At ff_hot the PMOS that should be off leaks strongly: 80 um of it carries 2 to 4 uA at a gate drive of 0 V. That switch sees a gate drive of only minus the stage's headroom, so its reverse current grows with the PMOS width and takes back a large part of the forward charge. Equation (13) has no reverse current, so the model predicts 2.03 V at ff_hot where the simulation gives 1.61 V. The drawn switch therefore keeps the model's PMOS of 2 fingers from its first pass, and 8 NMOS fingers, which holds at least 1.715 V at 110 nA at every corner. A smaller PMOS would trade ss_cold for ff_hot, and a wider NMOS lowers alpha faster than it adds current.

On the extracted layout
-----------------------

``make load110`` runs the load bench at every corner with its load at 110 nA instead of 100 nA, on the extracted pump, from VPP = 1.6 V and the recorded levels (``doc/bench.rst``), and writes ``tests/cases/extracted_load_110na.txt``. Its run of 2026-12-24 read 2.190 V at tt, 1.701 V at ss_cold and 1.759 V at ff_hot after 100 cycles, so the drawn size meets 1.6 V at 110 nA at every corner. The model predicts 1.510 V at ss_cold and 2.100 V at ff_hot for the same switch. The tests model-vs-extracted-ss-cold and model-vs-extracted-ff-hot ask for agreement within 0.15 V and stand as listed misses in ``tests/misses``.
