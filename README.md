# fringe-sigma

fringe-sigma measures how far the parasitic capacitance policy moves the timing of sky130 standard cells, and whether each sky130_fd_sc_hdll cell differs from its sky130_fd_sc_hd twin once wiring is in the netlist. Magic extracts each layout from the kit's GDS, the `fsig` command (C++17 with Eigen) writes the SPICE decks, runs ngspice on a small job pool and writes Liberty, and make merges one library per kit, corner and policy. The machine's `signoff` command then judges every library against fresh ngspice runs and against the kit's own tables.

This release characterises the xnor2_1 twins at tt_025C_1v80 in the coupled and plain policies. Everything that is not built yet is listed in `signoff/pending`.

## Setting up

You need the sky130A kit and the hdll library under `$PDK_ROOT` (default `/opt/pdk`), Magic, ngspice, OpenSTA, Yosys and `signoff` on your PATH, and Debian's build packages. One command installs the packages and builds the tools:

```
sudo apt-get install -y build-essential cmake libeigen3-dev catch2 libcli11-dev libtomlplusplus-dev \
  nlohmann-json3-dev libfmt-dev libssl-dev && make build
```

## Running the flow

```
make
```

This extracts the cells of the CI sample, characterises them and writes the merged libraries under `build/lib/LIB/POLICY/`. `FSIG_WORKERS` sets the number of ngspice workers (two by default), and each ngspice run is single-threaded. Results are cached under `build/cache/` by the SHA-256 of the deck text, so a second `make` after `make clean` simulates nothing that it has simulated before.

| Target | What it does |
|---|---|
| `make` | extracts, characterises and merges the CI sample |
| `make netlists` | extracts the coupled and plain netlists only |
| `make grid` | refines the axes of each CI cell and writes `grids/LIB/CELL.toml` |
| `make signoff` | runs `signoff` for each library and policy |
| `make test` | builds and runs the unit tests |

## Testing

```
ctest --test-dir build/cmake --output-on-failure
```

The unit tests run Magic and ngspice on the xnor2_1 twins, so they need the kit and the tools too. `.ci/run` installs the packages, builds, runs the tests and the flow, and signs off every library and policy.

## Sign-off

`signoff` is a tool that the project needs and does not contain. Run it from the project's root on one library and policy:

```
signoff run signoff/hd.toml -D policy=coupled
```

Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, and SIGNOFF FAIL or SIGNOFF ERROR fails CI. The files `signoff/*.limits.toml` are the specification's locked limits and are never edited in the project.

## Documents

| Document | Contents |
|---|---|
| `doc/method.rst` | extraction, decks, measurement and grid refinement |
| `doc/design_review.rst` | each finding of the design review and the test that covers it |
| `reports/` | short reports, each naming the run that made it |
