# elm-shield

elm-shield is a standard-cell library for IHP SG13G2 whose storage cells are dual interlocked storage cells (DICE). It is meant for designers of radiation-tolerant control logic who today triplicate the kit's flip-flops and add voters. The cells sit on a row template of our own, 3.36 um high with a 0.48 um site (`ElmSite`), so that a hardened bit takes less area than three kit flip-flops and a voter. Devices are the kit's `sg13_lv_nmos` and `sg13_lv_pmos` at 1.2 V.

Every view is built from the sources in this repository. Layouts are written with gdsfactory on our own layer map (`elm_shield/layers.py`), schematics are CDL written as source (`cells/`), and LEF abstracts are written from the GDS by a KLayout script. Liberty files for the three corners come from our own ngspice runs on the netlists that `signoff extract` writes, and each cell's Verilog model takes its path delays from the typical Liberty. Yosys and OpenROAD use the library directly through its LEF and Liberty files. A test maps a small RTL example with constant outputs and a fanned-out input onto our Liberty alone with Yosys (`elm_shield/mapping.py`), and another maps a register with an asynchronous active-low reset, which is to become DICE_DFFR_X1 (a listed miss until that cell is drawn), and a small routed block (`block/`) is synthesised, placed and routed by OpenROAD-flow-scripts on our cells alone, with BUF_X2 as its minimum buffer and TIEHI and TIELO as its tie cells.

## Cells

| cell | function | state |
|---|---|---|
| INV_X1 | Y = !A | drawn, characterised at three corners, routed in the block |
| BUF_X2 | X = A | drawn, characterised at three corners, routed in the block, the flow's minimum buffer |
| TIEHI, TIELO | L_HI = 1, L_LO = 0 | drawn, characterised at three corners, routed in the block, the flow's tie cells |
| TAP | well and substrate ties | drawn, rail bench, routed in the block |
| FILL1 | rails and wells only | drawn, rail bench, routed in the block |
| DICE_LATCH_X1 | transparent-high DICE latch, Q follows D while GATE is high | drawn with a clocked-inverter writer for each storage node, characterised at three corners with setup, hold and pulse width, capture bench, routed in the block, struck at three corners on its kpex netlist and across its closing edge at the slow corner, datasheet |
| DICE_DFFR_X1 | DICE flip-flop with asynchronous reset | schematic and benches; not drawn yet, no placement has routed |
| DICE_DFF_X1, DICE_SDFF_X1 | DICE flip-flops (plain, scan) | not drawn yet |
| INV_X4, BUF_X4 | stronger drives | not drawn yet |

The template is described in `doc/template.md`, the cells in `doc/cells.md`, the DICE cells' circuits and limits in `doc/spec.md`, the characteriser in `doc/characterisation.md`, the routed block in `doc/block.md`, the latch's one-page datasheet in `doc/datasheets/DICE_LATCH_X1.md`, the core width sweep in `doc/core_width.md`, our cells beside the kit's in `doc/compare.md`, and the findings of the plan's review in `doc/design_review.rst`. Everything that is not met or not built yet is listed, a row each, in `signoff/pending`.

## Set-up

```
make setup
make test
```

`make setup` makes a Python 3.12 virtual environment in `.venv` with uv, holding gdsfactory 9.51, gplugins[sax] 2.1, pdk-schema, scikit-rf, klayout-pex and pytest, then ihp-gdsfactory 2.0.1 without its dependencies. It looks for Python 3.12 under pyenv's folder, or takes `PYTHON312=path`. Every package that the request names is served by PyPI, so no substitute is used.

`make` alone builds the views into `build/`: GDS in `build/gds/`, LEF in `build/lef/`, extracted netlists in `build/extracted/`, Liberty in `build/lib/` and Verilog in `build/verilog/`. `make block` places and routes the test block into `build/block/`, and `make compare` writes the comparison with the kit's cells. `make kpex` extracts the storage cells with klayout-pex into `build/kpex/`, for the hardening study, and `make spacing` measures the distance between the diffusions of every sensitive pair of storage nodes in the built GDS. `make test` builds all of these, runs the layer-use check, the node spacing check, the LU.a measurement on the routed block, the pytest suite, the template's DRC case, `signoff run signoff/kit_reference.toml` (our characteriser's tables of the kit's `sg13g2_inv_1` and `sg13g2_buf_2` against the kit's own Liberty, within a median error of 2%) and `signoff run` (which runs the strike bench), writes the latch's datasheet from that run into `build/doc/datasheets/`, and prints each stage's time. `make refresh` copies newly built LEF, Liberty, Verilog, block netlist and comparison over the committed copies. Outside CI, `make charges` commits the critical charges of the last `signoff run` to `benches/cells/strike_charges.toml`, which the strike bench confirms at every run, `make core-width` sweeps the core devices of the latch and of DICE_DFFR_X1 at the slow corner, `python -m elm_shield.cells.dice_routes CELL` routes a DICE cell's placement and prints its route table, and `make edge` writes the characteriser's input edge (`signoff/kit_edge.toml`) from an ngspice run of the kit's inverter. `.ci/run` runs `make setup` and `make test` on a clean clone and prints `signoff/pending`.

`CHAR_WORKERS` sets how many ngspice processes the characteriser runs at once (default: the machine's cores), and `NUM_CORES` the cores of the routed block's flow (default 2).

## Tools

The project needs these tools on the machine: KLayout, Magic, Netgen, ngspice, Yosys, OpenROAD and OpenROAD-flow-scripts under `FLOW_HOME` (default `/opt/orfs/flow`), the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), and `signoff`, the sign-off command that judges the library against `signoff/elm_shield.toml` and our characteriser against the kit's Liberty with `signoff/kit_reference.toml`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which is never the case for a release.

`signoff/elm_shield.limits.toml` is the locked part of the specification (corners and area goals), copied from the project's lock and never edited.

## Repository

| path | contents |
|---|---|
| `elm_shield/` | layer map, template, drawing helpers, cell sources, LEF writer, layer-use check, characteriser (`characterise/`), hardening study (`hardening/`: kpex extraction, node names, strike bench, committed charges, node spacing, core width sweep), datasheet writer, Liberty reader, Verilog writer, Yosys mapping check, LU.a measurement, kit comparison |
| `cells/` | CDL schematics |
| `lef/`, `lib/`, `verilog/` | committed LEF, Liberty and Verilog, generated by `elm_shield/lef.py`, `elm_shield/characterise` and `elm_shield/verilog.py` |
| `block/` | routed test block: netlist generator and netlist, SDC, flow configuration, tracks, power grid and tap scripts |
| `benches/cells/` | rail benches of the cells with no logic, the latch's capture bench, and the committed critical charges that the strike bench confirms |
| `signoff/` | sign-off configurations of the library and of the kit reference, the input edge they share, locked limits, pending list |
| `tests/` | pytest suite, with `cases/` (our own inputs), `fixtures/` (copied from elsewhere) and `faults/` (patches with deliberate test bugs) |
| `benches/study/` | schematic strike decks of the design review's second-reading cases, run with `benches/study/run.sh DECK` (not part of CI) |
| `doc/` | template note, cell descriptions, specification, characterisation note, routed block note, comparison with the kit, datasheets, core width sweep, design review, and the strike study's results |
