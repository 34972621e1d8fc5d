# seglatch

seglatch is an on-chip rectifying charge pump for a battery-less sensor tag on SKY130, with the small layout library that builds it. The tag receives a low-amplitude AC link as a complementary pair of clocks (CLK and CLKB), and the pump turns it into a DC rail (VPP) for the tag's later blocks. The central block, `xc_pump`, is a six-stage cross-coupled CMOS pump whose charge transfer switches run in subthreshold.

| Port | Direction | Description |
|---|---|---|
| clk | input | clock, plus and minus Vdd/2 about vss |
| clkb | input | complementary clock |
| vpp | output | pumped rail |
| vss | ground | substrate, guard rings and shields |

The specification is in `signoff/xc_pump.limits.toml`, a copy of the locked file that is never edited. Every item that is not met or not built yet is listed in `signoff/pending`.

## Cells

| Cell | View | Contents |
|---|---|---|
| xc_switch | `mag/xc_switch.mag`, drawn by `layout/xc_switch.tcl`; schematic `netlist/xc_switch.spice`, typed out by `netlist/switch.tcl` from the same sizes (`layout/xc_switch_sizes.tcl`) | the four switches of one stage (NMOS M1 and M2 of 8 fingers of 10 um in an isolated p-well tied to in, PMOS M3 and M4 of 4 fingers of 10 um in the n-well ring tied to out, all at L = 0.35 um), dummies at each row end, the deep n-well and a substrate ring tied to vss |
| mim_unit | `mag/mim_unit.mag`, drawn by `layout/mim_unit.tcl`; schematic `netlist/mim_unit.spice` | one 25 um by 25 um `cap_mim_m3_1` (1.27 pF at nominal, 1.12 pF at low passives), the bottom plate on metal 3 with its clock feed over a metal 2 shield, the top plate on metal 4 |
| xc_branch | `build/mag/xc_branch.mag`, tiled by `layout/xc_branch.tcl`; schematic `netlist/xc_branch.spice` | two by two units (5.06 pF nominal, 4.47 pF low) with a substrate ring tied to vss that also ties the shields |
| xc_stage | `build/mag/xc_stage.mag`, tiled by `layout/xc_stage.tcl`; schematic `netlist/xc_stage.spice` | branch a's array, the switch and branch b's array (flipped), with the clock feeds carried to the sides over metal 2 shields and in and out on a metal 2 column at the centre |
| xc_pump | `build/mag/xc_pump.mag`, tiled by `layout/xc_pump.tcl`; schematic `netlist/xc_pump.spice`, typed out by `netlist/chain.tcl` | six stages stacked, every other one flipped, stage 1's input on vss; CLK and CLKB up both sides over metal 2 shields; the chain's substrate ring, an n-well ring tied to vpp and the outer substrate ring; 59,062 um2 |
| sd_diode | `mag/sd_diode.mag`, drawn by `layout/sd_diode.tcl`; schematic `netlist/sd_diode.spice` | the peer's diode: one diode-connected NMOS of 8 fingers of 10 um at L = 0.35 um, the width of one NMOS of the cross-coupled switch, in an isolated p-well tied to out, with its deep n-well, dummies and a substrate ring |
| sd_stage | `build/mag/sd_stage.mag`, tiled by `layout/sd_stage.tcl`; schematic `netlist/sd_stage.spice` | the diode between two arrays on one clock, 10 pF from the stage output to its clock |
| sd_pump | `build/mag/sd_pump.mag`, tiled by `layout/sd_pump.tcl`; schematic `netlist/sd_pump.spice`, typed out by `netlist/chain.tcl` | the single-diode Dickson peer: six stages and an output diode, 60 pF in all as in xc_pump, with the same outer rings and ports; 60,631 um2 (`doc/peer.rst`) |
| vpp_monitor | `mag/vpp_monitor.mag`, drawn by `layout/vpp_monitor.tcl`; schematic `netlist/vpp_monitor.spice` | the brown-out and power-on monitor with its load switch, 21 devices of 5 V with two natives, an n-well and two isolated p-wells, 6,480 um2 (`doc/monitor.rst`) |

The leaf cells are drawn by Magic Tcl scripts in `layout/` that paint every shape, and `mag/` holds only their committed views. The switch's finger counts, widths and gate length are set once in `layout/xc_switch_sizes.tcl`, which both its Magic script and its schematic writer read. A change of size is an edit of that file followed by `make mag`, which writes the layout and the schematic. Each finger count must be even. Never edit a generated `.mag` file or the switch's schematic. Cells above the leaves are tiled by the procedures of `layout/tiles.tcl` into `build/mag`, and are never committed.

## Views

| View | File | Made by | Checked by |
|---|---|---|---|
| layout | `build/mag/xc_pump.mag` | the tiling procedures below | `signoff` DRC and LVS, `make check-rings` |
| schematic | `netlist/*.spice` | hand-written leaf and stage cells, the switch typed out by `netlist/switch.tcl` and the chain by `netlist/chain.tcl` | `signoff` LVS, and `tests/switch.test` for the switch |
| symbol | `xschem/xc_pump.sym` | hand-written, with the test schematic `xschem/xc_pump_tb.sch` | `tests/symbol.test`, which netlists the test schematic with xschem and matches its instance line with the ports of `xc_pump` |
| LEF | `lef/xc_pump.lef`, `lef/xc_pump_13m56.lef` | `make lef` (Magic, pins on their metal and obstructions over the rest), copied over the committed files by `make lef-commit` | `signoff` lef and rebuilt checks |
| Verilog-A | `veriloga/xc_pump.va` | hand-written behavioural model of equation (13), compiled by `make va` (OpenVAF) into `build/va/xc_pump.osdi` | `tests/veriloga.test`, against `model/xcmodel.tcl` within 5% at every corner |

The symbol's pins are clk, clkb, vpp and vss, in the order of the `xc_pump` subcircuit. The Verilog-A model has the same four terminals and sources its output current into vpp, so it can stand in for the transistor pump in a system simulation. It takes the clock amplitude, frequency, stage count, branch capacitance, alpha and each switch's Is0, eta and VT as parameters, with tt as the default, and models the trapezoidal clock only. Load it in ngspice with `pre_osdi build/va/xc_pump.osdi` in the `.control` block, and instance it as `N1 clk clkb vpp vss xcmodel` with `.model xcmodel xc_pump`. `tclsh veriloga/compare.tcl` prints it beside the Tcl model and the extracted sweep at every corner. It reads the extracted pump's current 3 to 4 times low at 0 V, and leaves out the reverse current that makes the extracted pump at ff_hot draw current above 1.7 V.

## Layout procedures

| Procedure | What it draws |
|---|---|
| draw_guard_ring | a closed substrate ring (p tap) or n-well ring (n tap in an n-well band) around any box, recorded in the cell's ring list. The tap and contact layers, the well layer, the metals and the tap width are arguments, so the monitor's 5 V rings are drawn by it too |
| tile_cap_array | rows by columns of `mim_unit` with abutting plates, the shields tied to a substrate ring around the lot |
| place_cell | one subcell, plain or flipped left to right, with its rings taken over into the parent's ring list |
| draw_row | one row of transistor fingers with a dummy at each end, drains and gates carried to metal 2 tracks, used by the leaf scripts |
| tile_stage | one stage around a given switch cell: two arrays and the switch, joined on metal 4 and metal 2, each array on its own clock or both on one |
| tile_chain | N stages of a given stage cell with alternating clocks, outputs joined to the next inputs, a substrate ring around the lot |
| close_pump | the n-well ring tied to vpp and the outer substrate ring around a pump's chain, with vpp carried out through both and the clocks and ports labelled on metal |

Each tiled cell writes its ring list beside its layout (`build/mag/CELL.rings`). `make check-rings` runs `layout/check_wells_rings.py` (KLayout Python) on the GDS of every ring-bearing cell. It fails when an nfet lies outside deep n-well, or when a listed ring is missing or not closed.

## Set-up

You need Magic, Netgen, ngspice, xschem, OpenVAF, tclsh with tcllib, GNU make, patch and `signoff`, the project's sign-off command, with the sky130A kit under `$PDK_ROOT`. On a fresh machine, run:

```
make          # builds every layout, netlist and view, and runs sign-off
make test     # runs the tests and sign-off; CI calls this
```

`make mag` draws the generated cells into `build/leaf`, copies them over the committed ones and writes the switch's schematic. Everything built goes under `build/`.

## Benches

The decks in `bench/` measure the specification's rows: `load`, `open`, `sweep`, `stopped`, `startup` and `sine`, and the held-output bench `held`, which backs every binding row with the current that the pump delivers into VPP held at the row's limit. Run one with `signoff sim signoff/xc_pump.toml BENCH --corner ss_cold`, adding `--schematic` to simulate the schematic instead of the extracted layout. The clocks of every deck are in `bench/clocks.spice`, each pump's ladder start in `bench/ladder_xc_pump.spice` or `bench/ladder_sd_pump.spice`, and the charge count of the held runs and the sweeps in `bench/count.spice`. `doc/bench.rst` explains how each bench starts and measures, and gives the figures.

The held, load, open and sine benches start every inner node from settled levels that a long run recorded in `netlist/xc_pump.warm`. After any change to the pump or these benches, run `make warm` (about 15 minutes on 8 cores, outside CI, by `study/warm.tcl`) and commit the file: a test fails when the extracted pump no longer matches the file's digest. The Dickson peer's load, open and held rows start from `netlist/sd_pump.warm`, which `make warm-peer` records in the same way, with its load and open points (about 20 minutes on 6 cores, most of it the search for the open point), and the test `held-sd-warm-netlist` guards it. `make load110` runs the load bench at 110 nA at every corner into `tests/cases/extracted_load_110na.txt`, which the model tests read.

## Model

`make model` extracts Is0, eta and VT of both switches, alpha and the branch capacitance at every corner and crossing from the drawn cells into `model/params.tcl`. The corners of these runs are read from `signoff/crossings.toml` by the configuration reader `bench/config.tcl`, so they are always those of sign-off and the crossings study. `make size` sizes the switches with equation (13), and `make confirm` checks sizes by holding VPP of the schematic pump at 1.6 V. See `doc/model.rst` for the figures and for why the drawn size differs from the model's choice.

Three studies run outside CI, each with one command. `make study` prints the model against the extracted pump at the reference's three conditions (`doc/model.rst`), `make peer` compares the single-diode peer with the cross-coupled pump (`doc/peer.rst`), and `make datasheet` writes the tables and plots of `doc/datasheet.rst` from the last sign-off run.

## Corners

The pump is signed off at tt, ss_cold, ff_hot, sf_cold (sf at -20 C with low passives, where the kit's PMOS is slowest) and fs_cold (fs at -20 C, the crossing with the least held margin). `make crossings` runs the load and open rows and their held rows at every other crossing of the kit's corners and at the lower clock amplitudes, and `make mc400` runs 400 mismatch samples of the held load row. Both run outside CI. `doc/crossings.rst` gives their tables. `make monitor-crossings` runs the monitor's ramp bench at the crossings beyond its corners, `make monitor-candidate` runs it on the monitor's schematic at all thirteen conditions, `make monitor-dropout` runs the dropout bench (the clocks stopped and restarted under the monitor and a 100 nA load) at the monitor's five corners, and `doc/monitor.rst` gives their tables.

The 13.56 MHz variant `xc_pump_13m56` is signed off with `signoff/xc_pump_13m56.toml` at the same five corners, with the clocks at 13.56 MHz. Each cross-coupled pump is a set of parameters in `layout/pumps.tcl` (stage count, branch array, switch, branch, stage and chain cells), from which its layout is tiled (`PUMP=NAME`), its schematics are written by `netlist/pump.tcl` and `netlist/switch.tcl`, and its stopped and start-up decks by `bench/decks.tcl`; `make mag` writes the variant's. `make variant-search` runs the schematic search that chose it. `doc/variant_13m56.rst` gives the search, the pick and its figures.

## Studies

The studies that run outside CI live in `study/`, and each one writes its tables, plots and samples into `doc/generated/`, whose files name their generator in their first lines.

| Command | Script | Writes |
|---|---|---|
| `make warm`, `make warm-peer`, `make warm-13m56` | `study/warm.tcl` | `netlist/xc_pump.warm`, `netlist/sd_pump.warm`, `netlist/xc_pump_13m56.warm` |
| `make variant-search` | `study/variant.tcl` | `doc/generated/variant_search_table.rst` |
| `tclsh study/monitor_fast/write.tcl OUT` | `study/monitor_fast/write.tcl` | the schematic of the fast monitor candidate, committed as `study/monitor_fast/vpp_monitor.spice` (VPP monitor, Fast comparator: schematic study) |
| `make crossings` | `study/crossings.tcl` | `doc/generated/crossings_table.rst` |
| `make monitor-crossings` | `study/monitor_crossings.tcl` | `doc/generated/monitor_crossings_table.rst` |
| `make mc400` | `study/mc400.tcl` | `doc/generated/mc400_table.rst`, `doc/generated/mc400_samples.txt` |
| `make study` | `study/model_study.tcl` | `doc/generated/study_table.rst` |
| `make peer` | `study/peer.tcl` | `doc/generated/peer_table.rst` |
| `make datasheet` | `study/datasheet.tcl` | `doc/generated/datasheet_*.rst` and `datasheet_*.png` |
| `make reach` | `study/reach.tcl` | printout only |
| `make load110` | `study/load_at.tcl` | `tests/cases/extracted_load_110na.txt` |

The studies of many runs (warm, crossings, monitor crossings, mc400, the model study, the peer and the datasheet's simulations) run them through the worker pool of `study/pool.tcl`. Each job has its own run folder under `build/` with its printout kept beside it, and is read back by the study's reader as soon as it ends. The pool prints `[done/total] name` as each job starts and ends. A job that exits non-zero, leaves no folder or cannot be read fails the study with its reason, and the study exits non-zero. The tables show such a job as failed or not measured, or leave it out, while `make warm` and `make datasheet` then write nothing, because their files must come whole from one set of runs. If a study breaks off, run it again with `-resume 1` (for example `make crossings CROSSINGS_FLAGS="-resume 1"`), which keeps every job whose folder holds a finished run of the same command. `tclsh study/timing.tcl` times one run of every bench of a sign-off run against the run budget.

## Sign-off

`signoff run signoff/xc_pump.toml` judges DRC, LVS, extraction, the specification's rows and the planted faults of `tests/faults/`, `signoff run signoff/vpp_monitor.toml` does the same for the monitor, whose system bench runs the extracted pump, `signoff run signoff/sd_pump.toml` for the single-diode peer, and `signoff run signoff/xc_pump_13m56.toml` for the 13.56 MHz variant. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, and no release is cut while that list holds a row.

## Tests

`tests/all.tcl` runs every `tests/*.test` file with tcltest and closes with a line `N passed, N failed`. Failing cases that are known and not yet mended are listed in `tests/misses` with their reason. They are reported on every run but do not fail CI.
