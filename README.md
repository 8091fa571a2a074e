# tailcellkit

tailcellkit is a set of SKY130 analog layout primitives, written as Magic Tcl procedures that draw a cell and write its SPICE subcircuit from the same parameters, and a duty-cycled OTA-C quadrature oscillator (qosc) built from them. The oscillator is meant for a sensor interface that wakes a quadrature reference, lets it settle, measures and puts it back to sleep many times a second. Its limits are the locked files under `signoff/`.

The five primitives are built with their grids, benches and sign-off: the common-centroid differential pair, the ratioed current mirror, the limiter diode pair, the common-centroid MiM capacitor pair and the guard ring, with the ring check (`checks/rings.py`) that proves a closed ring of the right kind around every differential pair in a GDS (`doc/primitives.rst`). `signoff run signoff/primitives.toml` ends with SIGNOFF PASS. The folded-cascode transconductor (`ota`) and its bias cell are built at schematic level, sized by `sizing/size.tcl` and characterised over the tuning range at five corners (`doc/ota.rst`). The oscillator's bias block, VCM reference and limiter with its references are built at schematic level, with their benches and the loop's excess in the sizing (`doc/blocks.rst`). The oscillator loop (`qosc`) is built at schematic level from these cells, with the 20 MHz bench that trims `ibias` from sleep and measures quadrature, THD, start-up and current, the bench of the two ends of the tuning sweep, the sleep bench and the bench of the two compared rows (frequency and pole shift predicted from the loop's small-signal admittances against a small start), at five corners and 30 mismatch samples, a bench of the loop's own excess and of the small-signal frequency at the top of the sweep, a bench of the loop's phase lag by pole and device with each node's capacitance by its loads, THD split into even and odd orders, the knee centre against the mean of the I node, and the sample deviation of the excess broken down by block (`doc/qosc.rst`). THD and quadrature miss their limits at the ff corners, and THD of I also fails at tt, 85 C. The top of the tuning sweep misses at the ss corners. No layout of these cells is drawn yet. The oscillator's layout and views are not built yet, and every row, cell, view and fault still missing or unmet is listed in `signoff/pending`.

## Set-up

On a machine with the tools below, two commands do everything:

```
make          # every layout (GDS) and netlist of the grids, the schematic netlists and the sizing files, from source
make check    # the project's tests, the ring check, then signoff run on every configuration, then signoff/pending, then the excess breakdown by block against the 30 samples
```

`.ci/run` installs the Debian packages that the build uses and calls the same two commands.

## Sign-off

The project is signed off by `signoff`, a tool the project needs and does not contain. `make check` runs `signoff run` on `signoff/primitives.toml`, `signoff/ota.toml` and `signoff/qosc.toml`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, and `make check` accepts it. `SIGNOFF FAIL` or `SIGNOFF ERROR` stops it.

## Tools

Versions as found on the build machine.

| Tool | Version | Used for |
|---|---|---|
| signoff | 1.6c | DRC (KLayout deck and Magic full rules), LVS, extraction, benches over corners and mismatch, planted faults |
| Magic | 8.3.629 | drawing the primitives (`layout/*.tcl`), GDS output |
| Netgen | 1.5.321 | LVS, through signoff |
| KLayout | 0.30.8 | DRC through signoff, the ring check and the GDS device count of the tests (Python module in `$PYTHON_EXE`) |
| ngspice | 45 | benches |
| Tcl | 8.6.16 | netlist writers, tests, cell list |
| SKY130 PDK | sky130A under `$PDK_ROOT` | devices, models, rule decks |
| xschem | 3.4.7 | schematics of the transconductor, its unit, the bias block, the VCM reference, the limiter and the oscillator (`design/`), netlisted in batch by `make` |
| OpenVAF | OpenVAF-reloaded (`openvaf`) | the Verilog-A model of the oscillator (not written yet) |

The specification names OpenVAF and xschem. This machine serves OpenVAF as the OpenVAF-reloaded fork, installed as `openvaf` and `openvaf-r`, and xschem as version 3.4.7.

## Repository

| Path | Contents |
|---|---|
| `layout/` | one Magic Tcl file per primitive, the shared row drawing and the build drivers |
| `bench/` | ngspice decks per block, `bench/qosc/measure.inc` (the oscillator's shared measurement script), `bench/qosc/growth.inc` (the growth rate of a small start), `bench/qosc/knees.inc` (the limiter's knees and its replicas' knees at one sweep point, shared by `limiter.sp` and `knees.sp`), `bench/qosc/least_vsg.inc` (the least source-gate voltage of named devices over the periods that measure.inc measured), `bench/qosc/excess_groups.tcl` (the driver of the excess breakdown by block), `bench/qosc/crossings.tcl` (run20 and tune at the crossings of `bench/qosc/crossings.toml`, once outside CI), `bench/run.tcl` (a deck at one corner of `signoff/corners.toml` or of another corners file, in the run folder that `bench/run_folder.tcl` names under `build/bench`, or under `BENCH_RUNS` where the environment sets it); `bench/study/` and `bench/ota/study/` hold study decks |
| `sizing/` | `devices.tcl`, `size.tcl` (with `blocks.tcl`, `excess.tcl` and `loop.tcl`) and `char.tcl`, and the files they generate: `devices.tbl`, `params.tcl`, `params.spice`, `ota_char.tbl`, `limiter.tbl`, `nodecap.tbl` |
| `checks/` | `rings.py` (the ring check, `make rings`), `spec_table.tcl` and `excess_table.tcl`, which write the figure tables of the documents from signoff's values and from the sizing (`make tables`), `lag_table.tcl`, which writes the lag tables of `doc/lag_table.rst` from the lag bench's run logs (`make tables`), `excess_groups_sum.tcl`, which holds the excess breakdown by block to the 30 samples (`make excess-groups`, run by `make check`), `mim_table.tcl`, which runs the MiM pair bench on every MiM grid cell and writes `doc/mim_table.rst`, and `list_table.tcl`, the list-table writer of these tables |
| `signoff/` | the three configurations, the locked copies and `pending` |
| `doc/` | reference manual of the primitives, the transconductor, the blocks around it and the oscillator loop, linearization comparison, design review table |
| `tests/` | `run.tcl` (each run works in `build/tests/PID`, so runs started together stay apart), `cases/` (inputs the project writes), `fixtures/` (inputs from elsewhere), `faults/` (patches) |
| `design/` | xschem schematics and symbols, typed out by the `*_sch.tcl` generators with the procedures of `design/xschem.tcl` |
| `build/` | everything built, never committed |
