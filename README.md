# FLOZ

FLOZ sizes, draws and signs off an auto-zeroed comparator, `floz_azcomp`, on the SKY130 thick-oxide
devices (`sky130_fd_pr__nfet_g5v0d10v5`, `sky130_fd_pr__pfet_g5v0d10v5` and
`sky130_fd_pr__cap_mim_m3_1`). Two auto-zero capacitors store the offset of a telescopic-cascode
preamplifier, which drives a StrongARM latch and an SR latch. The block decides at 40 MHz from a 3.3 V
supply and is meant to be dropped into several mixed-signal chips.

The first cell, the preamplifier `floz_preamp`, is drawn and signed off. The other cells, the
testbenches of the comparator and the sizing engine follow. Everything not built or not met yet is
listed in `signoff/pending`, which every test run prints.

## Commands

| command | what it does |
|---|---|
| `make` | builds the layout of every drawn cell from its Magic Tcl generator and runs the whole sign-off |
| `make test` | runs the unit tests, builds the layouts from source, runs the whole sign-off, prints the pending list and the run time, and ends with `N passed, N failed` |

`make test` is the test command, and `.ci/run` calls it after installing what it uses.

## Tools

The project needs Tcl 8.6 with tcllib, ngspice 45, Magic 8.3, netgen, KLayout, Python 3 with numpy,
scipy and pytest, and the sky130A PDK under `$PDK_ROOT`. It also needs `signoff`, the machine's sign-off
command, which judges the layouts, the extracted netlists and the specification table in
`signoff/azcomp.limits.toml`. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means
that every failing item is on the pending list, and the tests accept it. `SIGNOFF FAIL` and
`SIGNOFF ERROR` fail the tests.

## Layout

| folder | contents |
|---|---|
| `cells/` | SPICE netlists of the cells, where their sizes live |
| `layout/` | one Magic Tcl generator per cell, which reads W, L, nf and m from the netlist |
| `benches/` | ngspice testbenches that signoff runs at every corner and temperature |
| `signoff/` | the sign-off configuration, the locked specification and the pending list |
| `tests/` | Tcl and Python tests, their inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | the design notes and the project's table of the design review |
