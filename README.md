# surhlatch

surhlatch is a standard-cell library for IHP SG13G2 whose latches, clock gates and clock muxes are hardened against particle strikes. It is meant for the clock paths of tracker read-out ASICs. Every cell uses the 1.2 V devices sg13_lv_nmos and sg13_lv_pmos only, sits on its own 14-track row template (5.88 um, site `surhlatch_site`) and carries its own guard rings. The rows do not abut the kit's rows.

Every view is built from source. One rule table (`template/rules.toml`) fixes the row template, lclayout or a klayout.db script draws each cell, and the views are derived from the layout. The cell list, with each cell's generator, is in `doc/library.rst`.

## Building and testing

On a fresh machine, from the project's root:

    python3 -m venv .venv && . .venv/bin/activate && pip install -c constraints.txt -e .
    make

Python 3.11 to 3.13 are supported. `constraints.txt` pins every package, and the layouts that lclayout draws are the same under Python 3.11 and 3.13 (section Generators of the library description).

`make` builds the library from source and signs it off. `make test` builds every cell, runs the project's unit tests and then the sign-off, and is the command that CI runs (`.ci/run`, which also installs what it uses).

Single steps are targets of their own, so a change rebuilds only what it touches:

| target | does |
|---|---|
| `make tech` | generates the lclayout technology file and the site LEF into `build/tech/` |
| `make gds CELL=rh_inv_x1` | draws one cell into `build/gds/` |
| `make lef CELL=...` | derives one cell's LEF into `build/lef/` |
| `make cells` | draws and abstracts every cell, then checks the wall-to-diffusion clearance and that each signal pin reaches two Metal2 columns that a wire can leave |
| `make extract` | writes the extracted netlists to `build/extracted/` through `signoff extract` |
| `make characterise` | the project's own ngspice characterisation, Liberty for both corners in `build/lib/` |
| `make models` | Verilog models with specify blocks from the typical Liberty |
| `make block` | places and routes the test block with OpenROAD and streams its GDS |
| `make block-floorplan`, `make block-place` | runs the block flow up to its floorplan or its placement only |
| `make rules`, `make rules-block` | the project's own rule deck (guard rings, storage-node separation) on cells, abutted pairs and the block |
| `make datasheets` | one page per cell in `build/doc/` |
| `make upset` | the upset study, `build/upset/upset.rst`, with one kit cell recomputed against its fixture |
| `make views` | copies the built LEF, Liberty, Verilog, technology files, datasheets and upset report over the committed ones |
| `make signoff` | `signoff run signoff/surhlatch.toml` |
| `make unit` | the unit tests |

The block flow places any structural netlist of row cells. `BLOCK_UTILISATION` sets the share of the row area between the row-end taps that the cells fill, in percent, above 0 and below 100. Left empty, as by default, the rows hold the cells with three sites to spare, which is the floorplan of the test block. For example,

    make block BLOCK_NETLIST=top.v BLOCK_TOP=top BLOCK_ROWS=18 BLOCK_UTILISATION=70 BLOCK_DIR=build/top

places and routes the module top of `top.v` into `build/top/`. Every setting and the flow's error messages are given in the library description (section Test block).

Committed views (`lef/`, `lib/`, `verilog/`, `tech/`, `doc/datasheets/`, `doc/upset.rst`) must equal the rebuilt ones, which the sign-off compares. After a change, run `make views` and commit the result.

## Tools

The project needs these tools on the machine: `signoff`, KLayout, Magic, Netgen, ngspice, OpenROAD and the IHP SG13G2 PDK under `$PDK_ROOT`. The Python packages are listed in `pyproject.toml`.

`signoff` is the project's sign-off. It is configured in `signoff/surhlatch.toml`, which includes the locked limits in `signoff/surhlatch.limits.toml`. Only a last line of SIGNOFF PASS means the library is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending` with its reason, and that list also holds every cell, view, rule and fault of the requirements that is not built yet. No release is cut while it holds a row.

lctime, the characterisation package that goes with lclayout, is not served by the package registry. The library is therefore characterised with the project's own ngspice runs on the netlists that `signoff extract` writes.
