# Welt

Welt is a Python sizing tool for analog blocks on the IHP SG13G2 open PDK.
It builds gm/ID tables from ngspice, evaluates a regulator loop's poles and
unity-gain frequency over the whole load range, and sizes the circuit with an
optimiser. Its first block is `ldo`, a 1.2 V capacitor-less low-dropout
regulator with adaptive biasing and direct current feedback, which supplies a
charge-pump PLL. The block is drawn in xschem, laid out in KLayout Python on
Welt's own device primitives, and signed off after extraction over the
specification's corners.

The power stage `ldo_pass` (pass device Mo with its sense device MS) is laid
out and signed off. The whole regulator is drawn in xschem with the sizes of
design/ldo/welt.toml (`welt apply` writes them), with the dip detector of the
first revision as its load-step path, and its schematic is benched by
`signoff run` over the specification's corners.
Welt builds its device tables (`welt tables`, described in
doc/welt_tables.rst), evaluates the regulator's loop over the whole load range
(`welt predict`, described in doc/welt_method.rst) and holds that prediction
to the schematic's loop bench (`welt compare --schematic`, described in
doc/welt_agreement.rst). The regulator's layout and everything else not met
yet is listed in `signoff/pending`.

## 1. Commands

The commands below are used from the repository's root.

| Command     | What it does |
|-------------|--------------|
| `make`      | Builds every view from source (xschem netlists, KLayout GDS) and runs `signoff run signoff/ldo.toml` |
| `make kit` | Fails, naming `PDK_ROOT`, unless the kit's ngspice set-up is under `$PDK_ROOT/ihp-sg13g2`; `make tables` and `make yardstick` run it first |
| `make tables` | Builds the MOS device tables in build/tables with ngspice, one run per core |
| `make yardstick` | Runs the step testbench at tt_nom with ideal pull-down laws on the gate of Mo (benches/ldo/yardstick.sp), outside the sign-off, and writes build/yardstick/table.txt once every run has passed |
| `make test` | Builds the device tables, runs the tests in two halves side by side, holds the tables to direct ngspice operating points, prints the loop model's figures of the described design, holds the schematics to the sizing, rebuilds every view from source, runs the whole sign-off, holds the loop model to the schematic's loop bench and prints `signoff/pending` |
| `.venv/bin/welt predict --plot doc/figures` | Figures of the design in design/ldo/welt.toml over the load grid, per corner, with every miss marked, and plots of phase margin and unity-gain frequency against load |
| `.venv/bin/welt study` | Compensation, feed-forward, one-point, boost, load-step path and no-load studies, the undershoot bound beside the yardstick and the second-path candidates of doc/welt_method.rst, section 5 (`--yardstick` names the table of `make yardstick`) |
| `.venv/bin/welt bench --workers N` | Run time of the loop model on one design and on 1,000 scattered designs |
| `.venv/bin/welt apply [--check]` | Writes the sizes of design/ldo/welt.toml into the schematics through design/ldo/instances.toml; `--check` fails if a schematic differs |
| `.venv/bin/welt bode --out doc/figures` | Loop gain of the schematic (ngspice on build/netlist/ldo.spice) beside Welt's prediction at tt_nom, 50 uA with 100 pF and 10 mA with no load capacitance |
| `.venv/bin/welt compare --schematic` | Holds the predicted phase margin and unity-gain frequency to the loop bench of the last `signoff run`, point by point, and writes build/compare/schematic.csv |

Each sets up a virtual environment in `.venv` with the Python packages of
`pyproject.toml` on first use. CI runs `.ci/run`, which calls `make test`.
A recipe that fails removes its target, so a broken netlist or GDS is never
taken as built by the next `make`. Every `welt` command reads
design/ldo/welt.toml through the same checks, so a size outside its range, a
missing size or an unknown table or key stops `welt apply` as it stops
`welt predict`.

## 2. Required tools

The flow calls the tools below, which must be on `PATH`, with the kit under
`$PDK_ROOT/ihp-sg13g2`.

| Tool       | Use |
|------------|-----|
| `signoff`  | Sign-off: DRC, LVS, extraction and the specification's benches |
| `xschem`   | Schematic entry and netlisting |
| `ngspice`  | Simulation, with the kit's compiled models |
| `magic`, `netgen`, `klayout` | Called by `signoff` |
| `python3`  | 3.11 or later, with `venv` |

`signoff` is the project's sign-off. Its last line gives the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list, which is not a sign-off.

Every Python package the plan names (NumPy, SciPy and KLayout's `klayout.db`)
is served by PyPI, so no replacement is used. Matplotlib draws the gm/ID
charts and the loop plots. The loop model needs NumPy only, and SciPy will be
added to the package's requirements with the optimiser.

## 3. Repository

| Folder          | Contents |
|-----------------|----------|
| `welt/`         | Python package: device tables, ngspice runs, corners, the loop model with its checks and studies, and the layout primitives in `welt/layout/` |
| `design/ldo/`   | xschem schematics and symbols, layout scripts, netlisting script, the loop model's description of the regulator (`welt.toml`) |
| `benches/ldo/`  | ngspice benches |
| `signoff/`      | Sign-off configuration, locked limits and the pending list |
| `tests/`        | pytest suite |
| `doc/`          | Datasheets, design review and method notes |
