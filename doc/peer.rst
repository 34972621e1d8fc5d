Dickson peer
============

``sd_pump`` is a six-stage Dickson pump that is compared with ``xc_pump`` at the reference's three conditions. Each stage is one diode-connected nfet_01v8_lvt of 80 um (eight fingers of 10 um) at L = 0.35 um in its own isolated p-well, with its body on its output, and 10 pF from its output node to its clock. The chain runs from vss through the six stage diodes and a seventh output diode to VPP, and the odd stages hang on CLK and the even ones on CLKB.

.. list-table::
   :header-rows: 1

   * - Pump
     - Switch per stage
     - Capacitance
   * - ``xc_pump``
     - cross-coupled switch of two NMOS of 80 um and two PMOS of 40 um
     - 10 pF per stage, 60 pF in all
   * - ``sd_pump``
     - one diode-connected NMOS of 80 um
     - 10 pF per stage, 60 pF in all

The diode is as wide as one NMOS of the cross-coupled switch, so the two pumps are compared at the same device width and the same total capacitance.

Running the comparison
----------------------

``make peer`` runs ``study/peer.tcl``, which prints Isc, Ro and Voc of both pumps on their extracted layouts at (400 mV, 0.6 V), (200 mV, 0.24 V) and (50 mV, 0.048 V), at the corners tt, ss_cold and ff_hot, with the trapezoidal drive. Every figure is formed as in ``make study`` (see the section Reference conditions of the switch model page). Isc is the current into VPP held at 0 V, Ro is the chord between the scaled Vpp less 5% and plus 5%, and Voc is Ro times Isc. The cross-coupled figures are read from the study's runs in ``build/study`` and are not run again.

Each level of the Dickson pump is one held run, ``tclsh bench/held.tcl ladder`` through ``signoff sim signoff/peer.toml sd_study``, in its own folder under ``build/peer``, two runs at a time with one ngspice thread each. The run is the held deck of the sign-off rows: it holds VPP with a source and counts the charge that the source takes on 1 fF, read at whole cycles (``bench/count.spice``), as the model study's runs do. Every inner node starts from the ladder in which all seven diodes carry the same forward drop, (6 Vdd - Vpp)/7, which is the periodic state of a chain of equal diodes (``bench/ladder_sd_pump.spice``). The nodes do not start at 0 V. The current is averaged over the last quarter of the run and compared with the quarter before it, and a figure that moved by more than 1% is marked unsettled. Because the start is not exactly the periodic state of the extracted pump, an unsettled Dickson current can read either high or low.

.. list-table::
   :header-rows: 1

   * - Condition
     - Cycles at tt and ff_hot
     - Cycles at ss_cold
   * - 400 mV
     - 2,000
     - 4,000
   * - 200 mV
     - 4,000
     - 8,000
   * - 50 mV
     - 4,000
     - 8,000

The counts were chosen from single runs measured first, which took 12 ms to 15 ms a cycle. Ro at 100 nA and 400 mV is given as well. For ``xc_pump`` it is the figure ``load.ro_mohm`` of the sign-off run listed in the benches page. For ``sd_pump`` it is the chord between the two neighbouring held levels, on a grid of 0.05 V from 0 V to 0.55 V, whose currents lie either side of 100 nA. These levels are run only at a corner where the pump delivers at least 100 nA into 0 V.

A run that fails or prints no current is shown as failed, never as a number, and the script then exits non-zero. A missing study run of ``xc_pump`` fails the same way. If a comparison breaks off, ``tclsh study/peer.tcl -resume 1`` keeps every run whose folder holds a finished run of the same command. A run is read only when signoff's printout of it names the same corner, cycles, Vdd and held level as the job.

Results
-------

The table below comes from ``make peer`` on 2026-12-24, run again after the study's runs moved to the held bench's ladder mode (``bench/held.tcl ladder``). It ran all 49 runs of the Dickson pump (27 at the three conditions and 22 about 100 nA) in 22 minutes of wall time (1,333 s, with 1,540 s of processor time) on two workers, sharing the machine with ``make warm``, and none failed. The cross-coupled figures come from the 27 trapezoid runs of ``make study`` at tt, ss_cold and ff_hot in ``build/study``, which were run again the same day from the study's own list of jobs on three workers, and its Ro at 100 nA from the sign-off run of the benches page. ``tclsh study/peer.tcl -resume 1`` then wrote the table from those runs. Against the table of the first ``make peer`` (1,199 s), one ratio moved from 0.369 to 0.37 (ff_hot, 400 mV), two unsettled figures at 50 mV and ss_cold moved in their last digit, and the share that the current moved over the last window changed by small amounts. A ratio is the cross-coupled figure over the Dickson one, and it is left empty where either figure is negative or could not be formed. At ss_cold the Dickson pump delivers only 13.5 nA into 0 V at 400 mV, so it has no Ro at 100 nA.

The figures at 200 mV and ss_cold, and those at 50 mV at tt and ss_cold, are not settled on either pump. At ss_cold and 50 mV the diodes carry femtoamperes, far too little to move the chain within the run, so that row does not describe the Dickson pump.

Every run of both pumps is a held run from the pump's ladder, made by ``bench/held.tcl ladder``, with the clocks of ``bench/clocks.spice`` that every pump bench includes and the charge count of ``bench/count.spice``.

.. include:: generated/peer_table.rst

Why the ratio
-------------

In the Dickson pump the diode's gate is tied to its drain, so its gate drive is its own drop, Vgs = Vds = Vd. The seven drops share what the clock swing leaves above VPP, about (6 Vdd - VPP)/7 each, so every millivolt of VPP takes a seventh of a millivolt from the gate drive of every diode. In subthreshold the current depends on that drive exponentially, and the Dickson current therefore falls steeply with VPP and its Ro is low for its current. In the cross-coupled pump the gate drive of a switch is the difference of the two branch nodes of its stage, which is set by the clock swing and does not depend on VPP. Its current depends on VPP only through the drain factor and DIBL, so its Ro is high for its current. The diode also needs about a threshold of drop per stage before it conducts well. At 400 mV and ss_cold the Dickson pump can hardly pump at all, and at every condition and corner where both currents are positive its Isc is a third or less of the cross-coupled one.

The reference found the cross-coupled Ro larger than the Dickson one by a factor of 2.5 or more. These runs do not show that at the scaled conditions. The Ro ratio is between 0.017 and 0.45 at every corner and condition, so the cross-coupled Ro is the lower one, and it is lower at 100 nA as well (0.24 at tt and 0.16 at ff_hot). Isc is 2.5 to 35 times larger on the cross-coupled pump. The Voc ratio is near 1 at 400 mV and between 1.6 and 2.7 at 200 mV and 50 mV.

The reason is that a ratio at the same VPP compares the two pumps at very different currents. At the scaled Vpp the Dickson pump is near the end of its range. At tt and 400 mV it delivers 206 nA into 0 V but only about 4 nA at 0.6 V, where the cross-coupled pump still delivers about 1.2 uA. A chord at a few nanoamperes is large even on a steep exponential. The comparison by current is Ro times the current at the held level, the change of VPP over which the current would fall to zero on the chord. The table below gives it for both pumps, worked out from the currents at the two held levels of the same runs, at the mean of the two.

.. list-table::
   :header-rows: 1

   * - Condition
     - Corner
     - Ro times I, XC (V)
     - Ro times I, SD (V)
     - Ratio
   * - 400 mV, 0.6 V
     - tt
     - 3.33
     - 0.079
     - 42
   * - 400 mV, 0.6 V
     - ss_cold
     - 1.76
     - 0.085
     - 21
   * - 400 mV, 0.6 V
     - ff_hot
     - 3.45
     - 0.030
     - 114
   * - 200 mV, 0.24 V
     - tt
     - 0.80
     - 0.19
     - 4.3
   * - 200 mV, 0.24 V
     - ss_cold
     - 0.81
     - 0.21
     - 3.9
   * - 200 mV, 0.24 V
     - ff_hot
     - 1.20
     - 0.18
     - 6.6
   * - 50 mV, 0.048 V
     - tt
     - 0.16
     - 0.078
     - 2.0
   * - 50 mV, 0.048 V
     - ff_hot
     - 0.11
     - 0.042
     - 2.6

By this measure the cross-coupled pump holds its current over a range of VPP 2 to 114 times wider than the Dickson pump, which agrees with the reference's finding and with the switch drops above. The 200 mV row at ss_cold and the 50 mV row at tt are built from unsettled currents, and the 50 mV row at ss_cold is left out because the cross-coupled current there is still negative. At 100 nA the cross-coupled pump sits at about 2.2 V at tt, near the top of its own range, where its current falls away quickly, so its Ro at 100 nA is lower than the Dickson one.

Held rows of the peer
---------------------

Every bench of the peer but the sweep starts from settled levels, as the cross-coupled pump's do (see the held-output bench in the benches page). ``bench/held.tcl`` reads the pump from the netlist that signoff gives it and holds either pump: for ``sd_pump`` the inner nodes are the six stage outputs ``n1`` to ``n6``, their capacitance is taken as 66 pF (six outputs of 10.26 pF and about 0.4 pF of diode and wiring each, 64.4 pF, rounded up), and the ladder start is the equal-drop ladder of ``bench/ladder_sd_pump.spice``. ``make warm-peer`` runs ``study/warm.tcl -cell sd_pump``, which records in ``netlist/sd_pump.warm``, at tt, ss_cold and ff_hot:

* the levels with VPP held at 0.25 V at 200 mV, for the held open row;
* the load point, the held level that delivers 100 nA at 400 mV (found by the search of the warm bench from 0.2 V), and the two held points 50 mV either side of it;
* the open point, the held level at 200 mV where the pump stops delivering, closed to a bracket of 2 mV and ended on its lower level. Near that level the pump delivers almost nothing, so every level of this search after the first is settled to the tolerance of the current that the first one (0.25 V) delivers.

The load bench starts VPP at the load point with 100 nA and 10 pF on it and reads VPP after 100 cycles, then runs the two held points, judges that no inner node falls, and prints the chord's Ro, the held level on the chord that delivers 100 nA and whether both points were settled and on either side of 100 nA. The open bench starts VPP at the open point with 10 pF on it and reads VPP after 100 cycles. The rows of ``signoff/sd_pump.toml`` are ``load_settled`` and ``ro_points`` (binding), ``held_ro`` and ``held_vpp_load`` (stretch, measured), ``held_open_200mv`` (binding) and the binding rows of the next section.

Until 2026-12-25 the load bench ran 1,100 cycles from 0 V, the open bench 20,000 cycles from 0 V and a separate ``points`` bench took the two held points. The open figure was then a lower bound that still rose: 0.418 V at tt and 0.035 V at ss_cold, where the held run shows that the pump still delivers into 0.25 V. From the open point the bench reads the level where the pump stops delivering. The figures of the sign-off run before the change and of ``signoff sim signoff/sd_pump.toml load open held`` after it (2026-12-25):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, before / after
     - ss_cold, before / after
     - ff_hot, before / after
   * - load.vpp at 100 nA (V)
     - 0.1712 / 0.1713
     - -0.4217 / -0.4223
     - 0.4004 / 0.4003
   * - Ro at 100 nA (MOhm)
     - 2.202 / 2.203
     - 2.173 / 2.173
     - 1.068 / 1.067
   * - open.vpp at 200 mV (V)
     - 0.418 / 0.570
     - 0.035 / 0.549
     - 0.509 / 0.509
   * - held_open_200mv at 0.25 V (nA)
     - 0.6057 / 0.5988
     - 0.01243 / 0.01242
     - 12.19 / 12.16

The held open row holds VPP at 0.25 V at 200 mV for 200 cycles and judges the last 100, as the cross-coupled pump's held runs do. Until 2026-12-25 it lasted 20,000 cycles, because at ss_cold the odd and even outputs moved apart by 8 uV to 11 uV a window after 400 cycles against a limit of 2.0 uV, and that motion died out only over thousands of cycles. The start's margin was not its cause: from the recorded levels with no margin the nodes moved the same way (11.3 uV after 400 cycles), and from the levels at the end of the run of 20,000 cycles, where they moved by 1.1 uV a window, a new run moved them by 18 uV to 21 uV a window again. Each new ngspice run at the default relative tolerance of 1e-3 drives that slow mode of the chain. At 1e-4 a run of 400 cycles from the levels then recorded, less 0.5 mV, moved no node down by more than 0.7 uV over its last 100 cycles, and at 1e-5 by no more (runs of the held deck at ss_cold, 2026-12-25). Every held, load and open run of the peer at 200 mV and below therefore takes 1e-4, and ``make warm-peer`` records its levels with it. The cross-coupled pump's held runs keep the default, at which its rows hold within two windows. The held run at ss_cold now reads 12.42 pA with a greatest fall of 0.8 uV against a limit of 1.96 uV, beside 12.43 pA after 20,000 cycles.

Since commit 43b6fd5 the peer's benches solve with KLU in place of Sparse (benches page, Run budget). In the sign-off run of that commit (2026-12-25, 12:11) the held open row at ss_cold read 12.48 pA, Ro at tt 2.2005 MOhm and load.vpp at tt 0.17135 V, against 12.42 pA, 2.2007 MOhm and 0.17132 V in the CI run of commit 6ca7742 with Sparse: the two solvers round differently, and the picoamperes at ss_cold move by 0.5% with it.

Binding rows of the peer
------------------------

The peer's rows of the specification are measured figures with no limit, so a fault in the peer could pass sign-off. Two binding rows of the project's own read the current that the sweep delivers into VPP held at 0 V at 400 mV: ``isc_tt`` at least 195 nA at tt and ``isc_weak`` at least 12.3 nA at ss_cold, the peer's weakest corner. The sweep starts every node from 0 V, below its settled level, so it needs no recorded levels and reads low if anything. The limits lie below the drawn figures by the mismatch spread and a margin. ``signoff sim signoff/peer.toml sweep`` ran 40 samples at each corner (2026-12-25):

.. list-table::
   :header-rows: 1

   * - Corner
     - Drawn (nA)
     - 40 samples (nA)
     - Sigma (nA)
     - Limit (nA)
     - Diode halved (nA)
   * - tt
     - 205.95
     - 202.48 to 211.91
     - 2.28
     - 195
     - 127.88
   * - ss_cold
     - 13.27
     - 12.97 to 13.79
     - 0.221
     - 12.3
     - 7.98

The planted fault ``sd_diode_half`` (``tests/faults/sd_diode_half.patch``) halves the diode, from eight fingers of 10 um to four, in the Magic script and the schematic alike, and moves the stage's join to the narrower diode's out strap so that LVS still matches. Both rows must fail on it, each in a fault entry of its own. The last column is ``signoff sim signoff/sd_pump.toml sweep`` on a copy of the project with the patch applied.
