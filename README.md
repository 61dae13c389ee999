# 3.3 V standard cells for IHP SG13G2

Thick-oxide standard cells for the control logic of a mm-wave PLL in IHP
SG13G2: the lock detector, band-search register and beat-edge counter
around a QXOR phase detector. Every cell is built from `sg13_hv_nmos` and
`sg13_hv_pmos` devices by the Python generator `cellgen`, which reads the
cell's SPICE schematic, places and routes it with OR-Tools CP-SAT using rule
values read from the kit's rule table, and writes the layout through
`klayout.db`. Cells keep the sg13g2_stdcell template (3.78 um high, 0.48 um
site, rails and pins on Metal1) on their own site, HVSite. The template is
stated in doc/template.rst.

Timing, power and functional views come from the package `char`, which
runs ngspice on the netlist that `signoff extract` writes for each cell and
writes one Liberty file for each corner of signoff/hvcells.limits.toml
(typical at 3.3 V and 25 C, slow at 3.0 V and 125 C) and the Verilog model of
each cell, with specify delays from the typical Liberty. The setup, hold,
recovery, removal and pulse width of hv_dfrbp_1 are found by bisection
(char/constraint.py), and its Verilog model carries the matching timing
checks. The sign-off bench dfrbp_loaded (char/loaded.py) runs hv_dfrbp_1
with the loads that its Liberty allows on Q and Q_N against that Liberty.
The method, the index ranges and a comparison with the kit's cells are in
doc/characterisation.rst.

A netlist of more than 16 fingers is built from clusters, one a static gate,
which are routed alone on Metal1, placed side by side by an order model
(cellgen/cluster.py) and joined on Metal2 by a second model
(cellgen/join.py). hv_dfrbp_1 is built this way.

The generator also routes a supply at a device of the other row or on a
gate and a device whose gate is on its own drain, sets down a pFET narrower
than 0.34 um, places stacks whose devices differ in width with one net
facing across each width step, and spends one bounded budget on all the
models of a cell, within which the stages of a placement after its width
have a limit of their own. Every library cell settles its drawn routing
within 60 % of that budget (reports/margin.csv). Its draw stage fills
notches under M1.b within one net and lengthens Metal1 pieces under M1.d,
and it refuses a cell wider than LU.a allows between two hv_tap cells and a
schematic with a device name used twice or an internal net that nothing
drives. Its own test netlists of these and other kinds
(tests/cases/route) are built by `make cases` and signed off for drc, lvs
and abutment by signoff/cases.toml. The budget, the routing layers and the
cases are described in doc/generator.rst.

The lock detector of the PLL's band search is written in rtl/, a core with
every register and a top level that adds the Schmitt triggers on the beat
inputs, the output drivers and the revision ties. The top level is placed
and routed with these cells alone by OpenROAD-flow-scripts, with the
platform in flow/platform. The block, its testbench and its results are
described in doc/lock_detector.rst.

## 1 Commands

The library is built and checked with two commands.

| command | what it does |
|---|---|
| `make` | makes the virtual environment `.venv` from requirements.txt if it is missing or older, generates every cell of cells/ into build/gds, build/lef, build/access, build/solver and build/outcome, builds the generator's own cases of tests/cases/route into build/cases, writes OpenROAD's pin access report build/access/pin_access.csv, extracts every cell into build/extracted and characterises it into build/lib/hv_cells_CORNER.lib and build/verilog/NAME.v, then places and routes the lock detector into build/flow and writes the worst setup and hold slack of each clock at both corners to build/flow/timing.csv (flow/block_timing.py) |
| `make test` | does the same set-up, builds and characterises the cells and builds the cases, runs the unit tests (among them the kit's DRC deck on staggered rows of the built cells, cellgen/arrange.py, beside the others), builds the cells and the cases that built a second time and compares the two builds, writes the pin access report, places and routes the lock detector and writes its worst slacks, runs its testbench on the RTL and on the routed netlist, checks that the routed block uses every row cell (flow/routed_cells.py), then runs `signoff run signoff/hvcells.toml` and `signoff run signoff/cases.toml --only drc,lvs,abutment` |
| `make cases` | builds the generator's cases into build/cases; a case that fails is recorded in build/cases/outcome/NAME.txt and does not fail the target. It also builds the patched schematic of the planted fault schmitt_input_moved into build/faults/schmitt_input_moved |
| `make views` | copies the built LEF views over the committed ones in lef/, the Liberty files to lib/, the Verilog models to cells/, the pin access report to reports/, gathers the solver report of every cell into reports/solver.csv, and writes where in the budget each cell's drawing was settled to reports/margin.csv (cellgen/margin.py) |

Cells are generated in a pool of `JOBS` processes (`nproc` unless set, as in
`make JOBS=2`), each running CP-SAT with one worker, and the largest netlists
are started first. The output bytes are the same for any pool size (a unit
test compares a pool of two with a sequential build), and the summary lines
are printed in cell order.

Characterisation runs in a pool of `JOBS` processes as well. Each ngspice
run has one thread and a folder of its own under build/char/CORNER/CELL/,
which keeps its deck and output.

The solver report build/solver/NAME.csv has one row for each placement and
routing model that was solved, with the columns below. The budget margin of
doc/generator.rst (section 3.4) is read from it. reports/solver.csv
holds the same rows with the cell name in front. The outcome file
build/outcome/NAME.txt holds the same rows with the status and causes of
the build, for a cell that fails as well.

| column | contents |
|---|---|
| model | `placement N`, `routing N metal1`, `routing N metal2` or `routing N across`, where N counts the placements tried, and for a clustered cell the models of its shapes, orders and joins |
| variables, constraints | size of the CP-SAT model |
| conflicts | conflicts spent on the model over every stage |
| dtime | CP-SAT's deterministic time spent on the model over every stage |
| status | `OPTIMAL` when every stage is optimal, `FEASIBLE` when a solution was found but not every stage is optimal, `REFUSED` for a routing or join whose weakest pin has fewer than two access points, otherwise the CP-SAT status of the first stage (`INFEASIBLE`, `UNKNOWN`, `MODEL_INVALID`) |
| drawn | `yes` for the routing or join that the layout is drawn from, else `no` |
| stages | each stage as `label=value/bound/dtime/conflicts`, with `-` where a stage has no value or bound, or was not run |
| seconds | solver wall time, which varies from run to run and is left out of the determinism test |

Only a last line of `SIGNOFF PASS` from `signoff run` means the library is
signed off. `SIGNOFF OPEN` means that every failing item is listed in
signoff/pending, which CI prints on every run.

## 2 Tools

The build needs the tools below. `make` makes the virtual environment `.venv`
from requirements.txt with `python3` (set `BASE_PYTHON` to choose another).
`.ci/run` installs the Debian packages, makes the environment with
/usr/bin/python3 and then calls `make test`.

| tool | use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, LEF, abutment and model checks, configured in signoff/hvcells.toml for the library and signoff/cases.toml for the generator's cases |
| IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` | rule table, layer map, technology LEF, device models |
| Python 3 with the packages of requirements.txt | `ortools` (CP-SAT), `klayout` (layout database), `pytest` |
| OpenROAD | pin access of every cell (cellgen/access.py), run with one thread |
| ngspice with the kit's OSDI models | characterisation (char/), one thread a run |
| OpenROAD-flow-scripts in `$FLOW_HOME` (default /opt/orfs/flow), with Yosys and KLayout | the lock detector block (flow/), `NUM_CORES` set to `JOBS` |
| Icarus Verilog | the lock detector testbench (tb/run.sh) |
| GNU make, bc, patch | build, CI stage times, and the patched schematic of a planted fault |

Every package that the specification names is served under its own name.

## 3 Layout of the repository

The folders follow the flow from netlist to signed-off library.

| folder | contents |
|---|---|
| cells/ | schematic (`NAME.spice`) of each cell and its Verilog model (`NAME.v`), which char writes from the typical Liberty and `make views` refreshes |
| cellgen/ | the generator, one module a stage |
| char/ | characterisation, the Liberty and Verilog writers, the Liberty reader and the bench of the flip-flop under load; char/cells.toml holds the function of each cell |
| lef/ | committed LEF views, refreshed by `make views` |
| lib/ | committed Liberty files, one for each corner, refreshed by `make views` |
| reports/ | short committed reports, refreshed by `make views` |
| signoff/ | sign-off configurations of the library and of the generator's cases, the locked limits copy and the pending list |
| benches/ | ngspice benches of the specification rows (Schmitt trigger thresholds, tie levels, leakage of the cells with no logic), the transient ramp of the Schmitt trigger that tests/test_benches.py sets beside its sweep, and the setup sweep of hv_dfrbp_1 that tests/test_char_sweep.py runs |
| rtl/, tb/ | the lock detector (core and top level) and its testbench |
| flow/ | the OpenROAD-flow-scripts platform of the library, the block's configuration and SDC, the checks of the routed block and its timing report |
| tests/ | unit tests; cases/ holds inputs written for them (cases/route the generator's own cases), faults/ the deliberate test bugs |
| doc/ | template, generator, characterisation, pin access, lock detector and design review |
