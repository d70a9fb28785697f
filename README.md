# hiltile

hiltile is a Rust library and command-line compiler that draws SKY130 analog layout
primitives: common-centroid pairs and mirrors with dummies, guard rings, res_high_po_0p35
unit arrays and cap_mim_m3_1 arrays. For every cell it writes a GDS, a LEF abstract and a
SPICE subcircuit from one parameter set, so the drawing and the netlist cannot drift apart.
It is proven on a current-conveyor instrumentation amplifier for electrical impedance
tomography, ported to a 1.8 V supply on sky130A.

The cells of a design are listed in `design/<name>/prims.toml`:

```
hiltile build design/iamp --out build
```

writes `build/gds/CELL.gds`, `build/lef/CELL.lef` and `build/spice/CELL.spice` for each
cell. Where the design folder also holds `floorplan.toml`, the build places the cells of
the schematic `<top>.spice` in rows, routes every net and writes the block as
`build/gds/<top>.gds`, with the cells as subcells, and `build/lef/<top>.lef`; `--cells`
leaves the block out. The whole input is checked first, and a fault in it is reported with
the file, the line and the key while nothing is written.

## Set-up on a fresh machine

```
make          # builds every cell and runs the sign-off
make test     # runs the tests
make sizing   # hand sizing of the amplifier at every corner and crossing (not run by CI)
make bench    # time of the whole build against Magic drawing one nfet (not run by CI)
```

The layout checks need a Python that can import `klayout.db`. Make takes `$PYTHON`, else
`$PYTHON_EXE`, else `python3`.

`.ci/run` is what CI runs: it installs what is missing, builds, runs `make test`, runs the
sign-off and prints the open list.

## Tools

| tool | used for |
|---|---|
| Rust (cargo and rustc: a rustup toolchain, or Debian's 1.85 packages) | the library and the `hiltile` binary, with gds21 and lef21 from crates.io |
| Magic | extraction and the kit's full DRC, run by the sign-off |
| Netgen | LVS, run by the sign-off |
| KLayout with its Python module | the kit's KLayout DRC deck, and the project's own layout checks |
| ngspice | benches and sizing runs |
| sky130A PDK under `$PDK_ROOT` | layers, rules and device models |
| `signoff` | the installed sign-off command, configured in `signoff/iamp.toml` |

## Sign-off

`signoff run signoff/iamp.toml` judges what was built: DRC, LVS, parasitic extraction, LEF,
the committed views, the specification over corners and mismatch, and the planted faults.
Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything
that failed stands in `signoff/pending` with its reason. The specification is
`signoff/iamp.limits.toml`, a locked copy that the project never edits.

## Layout of the repository

| path | contents |
|---|---|
| `crates/hiltile` | the library: geometry, layers and rules, devices, primitives, netlist, GDS and LEF export, and the tiler and router (`tile`) |
| `crates/hiltile-cli` | the `hiltile` binary |
| `design/iamp` | the amplifier's primitive cells (`prims.toml`) and its top level (`iamp.spice`), both written by `sizing/iamp.py --write`, and its floorplan (`floorplan.toml`) |
| `sizing` | hand sizing as code: gm/Id sweep decks (`make tables`), `iamp.py` with the block's cells (`block.py`) and the R1 trims (`trimplan.py`), and the model-bin probe |
| `views` | committed LEF and SPICE of every cell, equal to the rebuilt ones |
| `signoff` | sign-off configuration, the locked specification and the open list |
| `checks` | own layout checks: common centroid and guard rings in KLayout Python, and the wiring balance of the matched cells and the block |
| `tests/cases` | inputs the project writes for its own tests, with the checks' test geometry |
| `tests/faults` | faults that the sign-off plants in a copy of the project |
| `doc` | the amplifier's datasheet, the library guide and the design-review table |
