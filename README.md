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
| xc_switch | `mag/xc_switch.mag`, drawn by `mag/xc_switch.tcl`; schematic `netlist/xc_switch.spice` | the four switches of one stage (NMOS M1 and M2 in an isolated p-well tied to in, PMOS M3 and M4 in the n-well ring tied to out), dummies at each row end, the deep n-well and a substrate ring tied to vss |

The switch cell is drawn by a Magic Tcl script that paints every shape, so a change of finger count or width is an edit of the script followed by `make mag`. Never edit the generated `.mag` file.

## Set-up

You need Magic, Netgen, ngspice, tclsh with tcllib, GNU make, patch and `signoff`, the project's sign-off command, with the sky130A kit under `$PDK_ROOT`. On a fresh machine, run:

```
make          # builds every layout, netlist and view, and runs sign-off
make test     # runs the tests and sign-off; CI calls this
```

`make mag` draws the generated cells into `build/mag` and copies them over the committed ones. Everything built goes under `build/`.

## Sign-off

`signoff run signoff/xc_pump.toml` judges DRC, LVS, extraction, the specification's rows and the planted faults of `tests/faults/`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, and no release is cut while that list holds a row.

## Tests

`tests/all.tcl` runs every `tests/*.test` file with tcltest and closes with a line `N passed, N failed`. Failing cases that are known and not yet mended are listed in `tests/misses` with their reason. They are reported on every run but do not fail CI.
