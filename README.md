# fringe-sigma

fringe-sigma measures how far the parasitic capacitance policy moves the timing of sky130 standard cells, and whether each sky130_fd_sc_hdll cell differs from its sky130_fd_sc_hd twin once wiring is in the netlist. Magic extracts each layout from the kit's GDS, the `fsig` command (C++17 with Eigen) writes the SPICE decks, runs ngspice on a small job pool and writes Liberty, and make merges one library per kit, corner and policy. The machine's `signoff` command then judges every library against fresh ngspice runs and against the kit's own tables.

This release characterises the xnor2_1 twins and the inv_1 and nand2_1 twins (the mapping base, which Yosys needs) at tt_025C_1v80, ss_n40C_1v44 and ff_100C_1v95 in four policies: plain (devices only), coupled (Magic's RC extraction), grounded (coupled, with floating conductors eliminated and inter-net coupling grounded at both ends) and reduced (coupled, with fast internal RC nodes eliminated). Magic extracts every net's resistance, and each transistor terminal carries its contact and diffusion resistance once: from Magic's network in the extracted policies, and from the device models' defaults in plain, on contacted terminals only. A library is written for a corner only where the kit median of each of its core cells meets the specification's bound, which is 25% for the plain policy and 10% for the extracted policies (coupled, grounded and reduced). The written libraries are therefore all four policies at tt and plain at ss and ff, and every other corner stands in `signoff/pending` with its measured medians and reason.

Early and late sigma (LVF) are drawn by Monte Carlo on the kit's mismatch section at tt only. A library in which only some cells carry LVF says so in its header comment, and timing tools see no sigma on the other cells, so a path through them has no full path sigma:

| Libraries | Cells with LVF | Cells without LVF |
|---|---|---|
| `build/lib/LIB/coupled/` at tt (CI, `make -j 2`) | xnor2_1 | inv_1, nand2_1 |
| `build/lib/LIB/{plain,grounded,reduced}/` at tt and every library at ss and ff (CI) | none | all |
| `build/full/lib/LIB/POLICY/` at tt, every policy (`make full`) | xnor2_1, inv_1, nand2_1 | none |
| `build/full/lib/LIB/POLICY/` at ss and ff (`make full`) | none | all |

`reports/` holds the policy shifts, the sigma of the xnor2_1 twins, the timed paths and the sign-off summary. Everything that is not built yet is listed in `signoff/pending`.

## Setting up

You need the sky130A kit and the hdll library under `$PDK_ROOT` (default `/opt/pdk`), Magic, ngspice, OpenSTA, Yosys and `signoff` on your PATH, and Debian's build packages. One command installs the packages and builds the tools. It must run as root (prefix it with `sudo` where you are not root and `sudo` is installed):

```
apt-get update && apt-get install -y build-essential cmake tcl git libeigen3-dev catch2 libcli11-dev \
  libtomlplusplus-dev nlohmann-json3-dev libfmt-dev libssl-dev && make build
```

`make build` compiles with every core of the machine. `build/cmake/fsig --version` prints the version of the tool that you built.

## Running the flow

```
make -j 2
```

This extracts the cells of the CI sample, writes their grounded and reduced netlists with `fsig ground` and `fsig reduce` (checking every reduced netlist with `fsig check-reduction`), characterises them, merges every corner under `build/merged/LIB/POLICY/` and copies the written corners to `build/lib/LIB/POLICY/`. `make full` does the same for the full sample under `build/full/`. Each ngspice run is single-threaded. Each `fsig char` call runs its decks one after another on one ngspice process, so `-j` is what runs cells side by side. `FSIG_WORKERS` (two by default) sets how many decks one `fsig mc` or `fsig grid` call runs at once. The two multiply: `make -j 2` runs up to four ngspice processes while two Monte Carlo runs overlap, and `make -j 1` still runs two during `fsig mc`. To keep to one core, you run `FSIG_WORKERS=1 make -j 1`, and in general you keep `-j` times `FSIG_WORKERS` at or below your core count. Results are cached under `build/cache/` by the SHA-256 of the deck text, so a second `make` after `make clean` simulates nothing that it has simulated before.

Each characterisation prints `fsig: cell n of N: LIB POLICY CELL CORNER` as it starts, where N counts the characterisations of the goal's sample (36 for the CI sample) and a cell that is up to date is skipped with its number. The run ends with the libraries that it wrote and the corners and cells that `signoff/pending` leaves out, each with its merged path and its row. If you stop `fsig char` with Ctrl-C, it stops its ngspice runs, prints the decks that were left, writes nothing and exits with status 130 (143 for SIGTERM), and the next `make` picks up from the cache.

The first line of every netlist names its policy (`* sky130_fd_sc_hd__xnor2_1 grounded, written by fsig ground ...`), and `fsig char` refuses a `--policy` that differs from it.

To characterise one cell at one corner in one policy, you name all four:

```
make cell LIB=hd CELL=sky130_fd_sc_hd__xnor2_1 CORNER=tt_025C_1v80 POLICY=coupled
```

The result is `build/cells/LIB/POLICY/CELL.CORNER.lib`. The cell must be in the twin table of `cells.toml` and have a grid file under `grids/` with one table of axes per corner. `make grid` writes it for the cells of the full sample, and `make grid-LIB-CELL` (for example `make grid-hd-sky130_fd_sc_hd__buf_8`) writes `grids/LIB/CELL.toml` for any cell of the twin table. The corner must be in the corner table of `cells.toml` and the policy in its full sample, and `make cell` names the one that is not and lists the valid ones. Sequential cells and three-state outputs are refused with a message, because this release characterises combinational cells with one output.

| Target | What it does | Time |
|---|---|---|
| `make build` | compiles `fsig` and the unit tests | 4 min 0 s |
| `make test` | builds and runs the unit tests | 1 min 36 s |
| `make netlists` | extracts the coupled and plain netlists of the full sample and writes their grounded and reduced netlists | part of `make -j 2` |
| `make -j 2` | extracts, characterises and merges the CI sample, draws its sigma and writes its written corners | 20 min 17 s |
| `make cell ...` | characterises one cell, corner and policy | not timed in this release |
| `make signoff` | runs `signoff` for each library and policy, planting the four faults in the first run | 6 min 57 s |
| `make models` | writes the model subset `build/models/sky130.lib.spice` that every characterisation deck loads | part of `make -j 2` |
| `make check-models` | runs one deck per corner on the full kit section and on the subset, nominal and with one mismatch seed, and requires identical results | 36 s |
| `make check-models-full` | runs the same decks on every netlist of the full sample | 13 min 14 s with two jobs, on the code of commit e23a1a9 before it was committed, while other work ran |
| `make direct-mc` | holds every checked sigma entry of the written libraries to the check's own Monte Carlo run within 1 ps | 5 min 10 s |
| `make corner-medians` | measures the kit median of every characterised cell and corner and holds `signoff/pending` to it | 49 s |
| `make mapping` | maps a small design onto every written library with Yosys, proves it equivalent and times it in OpenSTA | 23 s |
| `make timed-paths` | times the five-stage path, the one-stage path, the two eight-stage chains and the two paths into xnor2_1 B in OpenSTA against one ngspice run each, on every written library, with the path sigma where the library carries LVF | 329 s (on two cores, the tree of commit 3e02a98, while `make direct-mc-full` ran on two others) |
| `make check-shift` | writes the policy-shift report and checks one point of each library and pair by direct runs | 1 min 44 s |
| `make bench` | runs the whole of `.ci/run` on two cores in a fresh clone and prints each stage's time | 42 min 25 s |
| `make -j 8 grid` | refines the axes of every cell of the full sample at each corner and writes `grids/LIB/CELL.toml` | about 35 min on eight cores |
| `make grid-LIB-CELL` | refines the axes of one cell of the twin table and writes `grids/LIB/CELL.toml` | not timed in this release |
| `make full`, `make signoff-full` | the same for the full sample, under `build/full/` | not timed on two cores |
| `make policy-tests`, `make lvf-tests` | build and run the policy unit tests, or the sigma and LVF unit tests, alone in a fresh folder | not timed in this release |
| `make direct-mc-full` | the direct Monte Carlo check of every cell of the full sample in all four policies at tt | not timed in this release |
| `make report-full`, `make check-shift-full` | write the full sample's policy-shift report with its sigma shifts from `build/lvf/`, and check one delay point of each pair and one sigma point by direct runs | not timed in this release |
| `make sigma-report` | writes the sigma of the xnor2_1 twins in every policy at tt to `build/report/sigma-xnor2_1.md`, drawing any Monte Carlo that is missing | not timed in this release |
| `make reports-update` | copies the policy shifts, the timed paths, the sigma of the xnor2_1 twins and the sign-off summary from `build/report/` into `reports/` | not timed in this release |

The times given from `make build` to `make bench` are stage times of `make bench` on commit 5499f04 on 2026-12-21 (the signoff time is the sum of its eight runs), on two cores (`taskset -c 0,1`) with `FSIG_WORKERS` at two, while other work ran on the machine's other cores, and `make -j 2` started with no cached deck and included the extraction. `make -j 8 grid` is the wall time of the grid run on commit b8f8af3, which ran the six cells side by side on eight cores. `make bench` on commit 548e1f5, with the two eight-stage chains in `make timed-paths`, took 26 min 44 s on 2026-12-22, of which the timed paths took 258 s and the flow stage 608 s against 20 min 17 s in the bench above, so that machine ran faster and the two totals cannot be compared.

`make report` writes the shift of every arc between policies at tt to `build/report/policy-shifts.md` and `build/report/policy-shifts.csv`, and `make check-shift` runs it and then checks one point of each library and pair of that report against direct ngspice runs. No target but `make reports-update` writes under `reports/`. It copies `build/report/policy-shifts.md`, `build/report/timed-paths.md`, `build/report/sigma-xnor2_1.md` and the sign-off summary `build/report/signoff.md`, which `.ci/run` writes in its signoff figures stage, into `reports/`, and it copies none of them while one is missing. `make policy-tests` and `make lvf-tests` build and run the unit tests of the netlist policies, or of the sigma estimator, the LVF writer and the seeds of the sample decks, alone in a fresh folder, which is how signoff's faults check plants its four faults.

`make timed-paths` times six paths in OpenSTA and simulates each in one ngspice run, for every written library: one of five stages (defined in `flow/timed_path.toml`, with an RC wire on every stage output and its SPEF) at 0.1 ns, one inv_1 whose output net drives only two receiver pins, with no wire and no load (defined in `flow/one_stage_path.toml`), and two chains of eight inv_1 or nand2_1 stages whose every net also drives further pins of the same cell (`flow/inv_chain_path.toml` and `flow/nand_chain_path.toml`), and two of one inv_1 whose net drives the B pins of two xnor2_1 with A tied high or low (`flow/xnor_b_high_path.toml` and `flow/xnor_b_low_path.toml`), each at 0.5 ns and 0.05 ns. OpenSTA then writes SDF and reads it back, every cell and wire arc of the path must be annotated by it (`report_annotated_delay`), and both input edges must agree within 10% of ngspice before and after the SDF. The table goes to `build/report/timed-paths.md` and the figures to `build/report/timed-paths.csv`, and you can label the run with `RUN="..."` as for `make report`. `make mapping` maps `tests/cases/mapping/compare_vote.v` onto every written library with ABC's classic mapper, times the mapped netlist in OpenSTA, proves in Yosys that each cell used has the kit's function and that the mapped netlist is equivalent to the design, and fails on a counterexample, an undecided proof and any warning but the one that ABC prints for a library without a buffer (see `signoff/pending`).

A corner is written to `build/lib/` only when `signoff/pending` holds no `present` row for it, and a cell is left out of one corner's library when its own `LIB-POLICY:liberty:CELL/CORNER/present` row stands there. The mapping base and the cells of the timed paths are each library's core and can only leave their corner out whole. `make corner-medians` runs signoff's reference check on every characterised corner, takes each cell's kit median from its reference table, and fails when the pending list and the measured medians disagree, so that you remove a `present` row when its cell or corner meets its bound. For each row that CI does not measure (the extracted policies at ss and ff), it prints the `make corner-medians-full` run that last did, and `make corner-medians-full` fails on any row that it does not measure.

`make netlists` extracts every cell with `extresist all`, then `fsig set-access` writes each netlist's `nrd` and `nrs` and `fsig check-access` checks them: every device of the coupled, grounded and reduced netlists has `nrd=0 nrs=0`, and the plain netlist keeps the models' defaults only on terminals whose diffusion Magic found contacted (read from `CELL.ext`), with zero on the others.

You can run `fsig` from any folder. It reads its deck templates from `decks/` beside the executable, where the build copies them, unless you give another folder with `--decks` (`fsig char --help` shows the default). It reads the corner table from `cells.toml` in the current folder unless you give `--cells`.

### Sigma

`make -j 2` runs `fsig mc` after `fsig char` for each cell that the sample's `montecarlo` entry in `cells.toml` names. It draws 100 samples on the corner's mismatch section (tt_mm at tt), each a deck of its own with `.option seed=S0+k` (S0 = 1000 from the `[montecarlo]` table), on a 4 by 4 sub-grid of the cell's axes, and writes the cell with early and late `ocv_sigma_*` tables to `build/lvf/LIB/POLICY/CELL.CORNER.lib`, the moments of every entry to the `.csv` beside it, and every sample deck to `build/mc/LIB/POLICY/CELL.CORNER/`. It prints `mc: N of 100 samples done` after every tenth sample. It writes a marker file `.fsig-mc-decks` into each deck folder that it makes, and it refuses a deck folder that holds, is or lies inside any of its inputs or outputs, or that exists without that marker, so it never clears a folder of yours. The merge takes that file in place of the nominal one. Each sigma is measured from the nominal table value with the quantiles at plus and minus three sigma of a three-parameter lognormal fitted to the sample's mean, deviation and skewness, as the section "Monte Carlo and LVF" of the characterisation method describes. To time with it, you give OpenSTA `sta::set_pocv_mode normal` before `read_liberty`, and `report_checks -fields {variation}` prints each stage's sigma. With SPEF wires, OpenSTA 3.1.0's default delay calculator adds a driver's sigma to every wire delay and overstates the path sigma (by 42% on the hd coupled tt library of `make full`), so the project's own POCV runs use `set_delay_calculator lumped_cap`. `make timed-paths` prints a path's sigma beside its arrival only where every stage's cell carries LVF, and otherwise names the stages that carry none, and it checks each stage's sigma against a hand calculation. The POCV run uses lumped loads while the judged arrival uses the SPEF wires, so the report also gives the difference of the two mean arrivals (`reports/timed-paths.md` gives them with the run that made them). `make direct-mc` checks the written sigma against a Monte Carlo run of its own.

### Mapping a design of your own

You can map a combinational design of your own onto any written library under `build/lib/LIB/POLICY/`. Choose the policy and corner that you want to time with, for example `build/lib/hd/coupled/sky130_fd_sc_hd__tt_025C_1v80.lib` for Magic's RC extraction at tt. Every library holds only the cells of the CI sample (xnor2_1, inv_1 and nand2_1) and no flip-flop, so the design must be combinational. Save this Yosys script as `map.ys`, with your own design file, top module and library, and run `yosys -s map.ys`:

```
read_liberty -lib build/lib/hd/coupled/sky130_fd_sc_hd__tt_025C_1v80.lib
read_verilog design.v
synth -flatten -noabc -top TOP
abc -liberty build/lib/hd/coupled/sky130_fd_sc_hd__tt_025C_1v80.lib -script +strash;map;topo
setundef -zero
opt_clean -purge
write_verilog -noattr -noexpr mapped.v
```

The `abc` line asks for ABC's classic mapper, because the default script (plain `abc -liberty LIB`) stops on these three cells with "ABC failed with status B". ABC also prints "genlib library reader cannot detect the buffer gate", since the libraries hold no buffer, and you can ignore that line.

To time the mapped netlist, save these OpenSTA commands as `time.tcl` and run `sta -no_init -no_splash -exit time.tcl`:

```
read_liberty build/lib/hd/coupled/sky130_fd_sc_hd__tt_025C_1v80.lib
read_verilog mapped.v
link_design TOP
create_clock -name virtual -period 10
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
set_input_transition 0.05 [all_inputs]
set_load 0.005 [all_outputs]
report_checks -path_delay max
```

The written libraries give time in ns and capacitance in pF, so every input is driven with a 50 ps transition and every output is loaded with 5 fF, both inside the libraries' tables. Without `set_input_transition` and `set_load`, OpenSTA takes a zero transition and a zero load, which lie below the smallest index of every table.

`python3 scripts/check_mapping.py --design design.v --top TOP --run-root build/my-mapping LIB` runs the same steps on your design as `make mapping` does on its own. It also proves that every cell used has the kit's function and that the mapped netlist is equivalent to your design, and it fails on any warning.

## Testing

```
ctest --test-dir build/cmake --output-on-failure
```

The unit tests run Magic and ngspice on the xnor2_1 twins, so they need the kit and the tools too. `.ci/run` installs the packages, builds, runs the tests and the flow, signs off every library and policy, and prints the time of each stage.

## Sign-off

`signoff` is a tool that the project needs and does not contain. Run it from the project's root on one library and policy:

```
signoff run signoff/hd.toml -D policy=coupled
```

Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, and SIGNOFF FAIL or SIGNOFF ERROR fails CI. The files `signoff/*.limits.toml` are the specification's locked limits and are never edited in the project.

## Documents

| Document | Contents |
|---|---|
| `doc/method.rst` | extraction, corners, decks, the model subset, measurement, grid refinement, Monte Carlo and LVF |
| `doc/design_review.rst` | each finding of the design review and the test that covers it |
| `reports/` | short reports, each naming the run that made it |
