# Full sample at every corner and policy

The full sample holds the xnor2_1, inv_1 and nand2_1 twins at tt_025C_1v80, ss_n40C_1v44 and ff_100C_1v95 in the coupled, plain, grounded and reduced policies. The runs below were made on 2026-12-22 in one build on commit 3e02a98: `make -j 3 full`, started from the deck cache of a `make all` build and sharing the machine's eight cores with a CI run, which characterised all 72 cells and drew 100 Monte Carlo samples for every cell at tt in all four policies, then `make signoff-full`, `make timed-paths-full`, `make mapping-full`, `make check-shift-full`, `make corner-medians-full` and `make direct-mc-full`. Every nominal cell library of the CI sample at tt came out byte for byte equal to its committed sample, and so did the xnor2_1 LVF cells of the coupled policy in a CI run on a clean clone of the same commit. CI covers the same cells at tt in every policy and at ss and ff in the plain policy, which is the only policy written there.

## Sigma at tt

`make full` drew 100 Monte Carlo samples on the tt_mm section (seeds 1000 to 1099) for every cell of the full sample in all four policies at tt_025C_1v80, and the written tt libraries of the full sample carry early and late `ocv_sigma_*` tables for every delay and transition table. Each sigma is measured from the nominal table value at the quantiles of the three-parameter lognormal with the sample's mean, deviation and skewness. `make signoff-full` read every library with the verdicts below, and its arcs check notes that it does not simulate the sigma groups.

`make direct-mc-full` held all 1,120 entries of `flow/direct_mc_full.toml` (the corners and the centre of every sigma table of the three cells in both libraries and four policies) within 1 ps of its own Monte Carlo run, measured from the written nominal, and held its own nominal within 5% or 2 ps of the written one. The worst sigma error was -0.62 ps, on the rise transition sigma of the hdll xnor2_1 grounded B to Y arc with A low at 1.5 ns and 46.0 fF, and the worst nominal error was +0.61 ps against a bound of 11.1 ps (hdll xnor2_1 coupled, A to Y with B low, rise transition at 1.5 ns and 0.5 fF). The largest direct sigma was 68.1 ps, so a sigma that collapsed or took the other side's value would miss by far more than 1 ps.

`make check-shift-full` compared the sigma of every arc between policies (`make report-full`, `reports/policy-shifts-full.md`). The medians of the delay sigma shifts per arc and table were:

| Pair | Delay sigma shift, median per table | Largest shift at any point |
|---|---|---|
| grounded against coupled | -0.14 ps to +0.02 ps (-1.3% to +0.1%) | 0.27 ps |
| reduced against coupled | 0.00 ps (within 0.04%) | 0.11 ps |
| coupled against plain | +0.07 ps to +0.87 ps (+0.3% to +11.1%) | 2.60 ps |

Its sigma point, the early cell_rise sigma of the hdll xnor2_1 B to Y arc with A high at 1.5 ns and 46.0 fF, gave +2.60 ps in the report and +2.60 ps in the direct run (52.30 ps against 49.70 ps), each policy's sigma measured from its written nominal. `make timed-paths-full` gave the five-stage path a sigma of 11.81 ps rising and 13.75 ps falling on hd coupled, 10.76 ps and 12.42 ps on hd plain, and 12.31 ps and 14.82 ps on hdll coupled, where every stage carries LVF. The third review's Monte Carlo of the whole path (commit b5b2583) gave 11.22 ps and 13.44 ps on hd coupled and 11.61 ps and 14.47 ps on hdll coupled, so OpenSTA's POCV figure lies 2% to 6% above it (`project:check:path-sigma`).

## Signoff

| Run | Verdict |
|---|---|
| hd-coupled-full | SIGNOFF OPEN hd-coupled-full (not signed off): 4 passed; open: liberty; not applicable: spec, rebuilt, goals, faults |
| hd-plain-full | SIGNOFF PASS hd-plain-full: 5 passed; not applicable: spec, rebuilt, goals, faults |
| hd-grounded-full | SIGNOFF OPEN hd-grounded-full (not signed off): 4 passed; open: liberty; not applicable: spec, rebuilt, goals, faults |
| hd-reduced-full | SIGNOFF OPEN hd-reduced-full (not signed off): 4 passed; open: liberty; not applicable: spec, rebuilt, goals, faults |
| hdll-coupled-full | SIGNOFF OPEN hdll-coupled-full (not signed off): 4 passed; open: liberty; not applicable: spec, rebuilt, goals, faults |
| hdll-plain-full | SIGNOFF PASS hdll-plain-full: 5 passed; not applicable: spec, rebuilt, goals, faults |
| hdll-grounded-full | SIGNOFF OPEN hdll-grounded-full (not signed off): 4 passed; open: liberty; not applicable: spec, rebuilt, goals, faults |
| hdll-reduced-full | SIGNOFF OPEN hdll-reduced-full (not signed off): 4 passed; open: liberty; not applicable: spec, rebuilt, goals, faults |

Every extracted run ends open on its liberty check alone: its ss and ff corners are left out and stand in `signoff/pending` as present rows. Its logic, arcs and reference checks pass on the tt library.

## Kit median of every cell and corner

Made by make -j 3 full and the full checks on commit 3e02a98 on 2026-12-22 06:33 UTC, with `scripts/corner_medians.py --pending signoff/pending --config-dir build/signoff-config --every-row --markdown build/report/corner-medians-full.md --run 'make -j 3 full and the full checks on commit 3e02a98' build/signoff/hd-coupled-full-corners build/signoff/hd-plain-full-corners build/signoff/hd-grounded-full-corners build/signoff/hd-reduced-full-corners build/signoff/hdll-coupled-full-corners build/signoff/hdll-plain-full-corners build/signoff/hdll-grounded-full-corners build/signoff/hdll-reduced-full-corners`.

| Library | Policy | Corner | Cell | Kit median error | Signed median, own against kit | Outcome |
|---|---|---|---|---|---|---|
| hd | coupled | tt_025C_1v80 | library | 5.42% | +5.23% | written |
| hd | coupled | tt_025C_1v80 | xnor2_1 (core) | 4.23% | +4.23% | written |
| hd | coupled | tt_025C_1v80 | inv_1 (core) | 9.78% | +7.50% | written |
| hd | coupled | tt_025C_1v80 | nand2_1 (core) | 8.36% | +8.19% | written |
| hd | coupled | ss_n40C_1v44 | library | 15.10% | -11.61% | left out |
| hd | coupled | ss_n40C_1v44 | xnor2_1 (core) | 14.12% | -14.12% | left out with its corner |
| hd | coupled | ss_n40C_1v44 | inv_1 (core) | 21.12% | +0.12% | left out with its corner |
| hd | coupled | ss_n40C_1v44 | nand2_1 (core) | 13.10% | -1.29% | left out with its corner |
| hd | coupled | ff_100C_1v95 | library | 18.63% | +18.17% | left out |
| hd | coupled | ff_100C_1v95 | xnor2_1 (core) | 17.19% | +16.86% | left out with its corner |
| hd | coupled | ff_100C_1v95 | inv_1 (core) | 19.36% | +19.08% | left out with its corner |
| hd | coupled | ff_100C_1v95 | nand2_1 (core) | 23.12% | +22.36% | left out with its corner |
| hd | plain | tt_025C_1v80 | library | 6.91% | -3.35% | written |
| hd | plain | tt_025C_1v80 | xnor2_1 (core) | 7.21% | -7.21% | written |
| hd | plain | tt_025C_1v80 | inv_1 (core) | 8.95% | +1.53% | written |
| hd | plain | tt_025C_1v80 | nand2_1 (core) | 5.19% | +0.74% | written |
| hd | plain | ss_n40C_1v44 | library | 20.91% | -19.92% | written |
| hd | plain | ss_n40C_1v44 | xnor2_1 (core) | 22.77% | -22.77% | written |
| hd | plain | ss_n40C_1v44 | inv_1 (core) | 21.31% | -3.12% | written |
| hd | plain | ss_n40C_1v44 | nand2_1 (core) | 10.47% | -6.52% | written |
| hd | plain | ff_100C_1v95 | library | 9.16% | +7.78% | written |
| hd | plain | ff_100C_1v95 | xnor2_1 (core) | 7.18% | +4.43% | written |
| hd | plain | ff_100C_1v95 | inv_1 (core) | 12.70% | +10.05% | written |
| hd | plain | ff_100C_1v95 | nand2_1 (core) | 13.37% | +12.83% | written |
| hd | grounded | tt_025C_1v80 | library | 4.80% | +4.62% | written |
| hd | grounded | tt_025C_1v80 | xnor2_1 (core) | 3.53% | +3.52% | written |
| hd | grounded | tt_025C_1v80 | inv_1 (core) | 9.86% | +7.55% | written |
| hd | grounded | tt_025C_1v80 | nand2_1 (core) | 8.45% | +8.24% | written |
| hd | grounded | ss_n40C_1v44 | library | 15.41% | -12.34% | left out |
| hd | grounded | ss_n40C_1v44 | xnor2_1 (core) | 14.85% | -14.85% | left out with its corner |
| hd | grounded | ss_n40C_1v44 | inv_1 (core) | 21.30% | +0.63% | left out with its corner |
| hd | grounded | ss_n40C_1v44 | nand2_1 (core) | 12.75% | -0.58% | left out with its corner |
| hd | grounded | ff_100C_1v95 | library | 18.01% | +17.55% | left out |
| hd | grounded | ff_100C_1v95 | xnor2_1 (core) | 16.62% | +16.38% | left out with its corner |
| hd | grounded | ff_100C_1v95 | inv_1 (core) | 18.78% | +18.72% | left out with its corner |
| hd | grounded | ff_100C_1v95 | nand2_1 (core) | 22.78% | +22.12% | left out with its corner |
| hd | reduced | tt_025C_1v80 | library | 5.42% | +5.22% | written |
| hd | reduced | tt_025C_1v80 | xnor2_1 (core) | 4.23% | +4.22% | written |
| hd | reduced | tt_025C_1v80 | inv_1 (core) | 9.79% | +7.50% | written |
| hd | reduced | tt_025C_1v80 | nand2_1 (core) | 8.36% | +8.21% | written |
| hd | reduced | ss_n40C_1v44 | library | 15.10% | -11.61% | left out |
| hd | reduced | ss_n40C_1v44 | xnor2_1 (core) | 14.13% | -14.13% | left out with its corner |
| hd | reduced | ss_n40C_1v44 | inv_1 (core) | 21.12% | +0.13% | left out with its corner |
| hd | reduced | ss_n40C_1v44 | nand2_1 (core) | 13.11% | -1.39% | left out with its corner |
| hd | reduced | ff_100C_1v95 | library | 18.62% | +18.17% | left out |
| hd | reduced | ff_100C_1v95 | xnor2_1 (core) | 17.20% | +16.86% | left out with its corner |
| hd | reduced | ff_100C_1v95 | inv_1 (core) | 19.38% | +19.10% | left out with its corner |
| hd | reduced | ff_100C_1v95 | nand2_1 (core) | 23.15% | +22.35% | left out with its corner |
| hdll | coupled | tt_025C_1v80 | library | 5.02% | +4.87% | written |
| hdll | coupled | tt_025C_1v80 | xnor2_1 (core) | 4.17% | +4.17% | written |
| hdll | coupled | tt_025C_1v80 | inv_1 (core) | 7.95% | +5.18% | written |
| hdll | coupled | tt_025C_1v80 | nand2_1 (core) | 6.13% | +6.12% | written |
| hdll | coupled | ss_n40C_1v44 | library | 14.69% | -3.42% | left out |
| hdll | coupled | ss_n40C_1v44 | xnor2_1 (core) | 8.57% | -4.23% | left out with its corner |
| hdll | coupled | ss_n40C_1v44 | inv_1 (core) | 21.88% | +1.28% | left out with its corner |
| hdll | coupled | ss_n40C_1v44 | nand2_1 (core) | 21.34% | +1.35% | left out with its corner |
| hdll | coupled | ff_100C_1v95 | library | 14.76% | +14.60% | left out |
| hdll | coupled | ff_100C_1v95 | xnor2_1 (core) | 14.04% | +13.88% | left out with its corner |
| hdll | coupled | ff_100C_1v95 | inv_1 (core) | 16.52% | +16.25% | left out with its corner |
| hdll | coupled | ff_100C_1v95 | nand2_1 (core) | 18.50% | +17.51% | left out with its corner |
| hdll | plain | tt_025C_1v80 | library | 6.86% | -4.36% | written |
| hdll | plain | tt_025C_1v80 | xnor2_1 (core) | 6.97% | -6.97% | written |
| hdll | plain | tt_025C_1v80 | inv_1 (core) | 8.88% | -0.29% | written |
| hdll | plain | tt_025C_1v80 | nand2_1 (core) | 5.24% | +0.79% | written |
| hdll | plain | ss_n40C_1v44 | library | 19.64% | -13.39% | written |
| hdll | plain | ss_n40C_1v44 | xnor2_1 (core) | 16.48% | -16.48% | written |
| hdll | plain | ss_n40C_1v44 | inv_1 (core) | 23.44% | -2.89% | written |
| hdll | plain | ss_n40C_1v44 | nand2_1 (core) | 21.02% | -4.25% | written |
| hdll | plain | ff_100C_1v95 | library | 7.39% | +3.74% | written |
| hdll | plain | ff_100C_1v95 | xnor2_1 (core) | 5.33% | +0.85% | written |
| hdll | plain | ff_100C_1v95 | inv_1 (core) | 12.27% | +9.02% | written |
| hdll | plain | ff_100C_1v95 | nand2_1 (core) | 11.33% | +11.20% | written |
| hdll | grounded | tt_025C_1v80 | library | 4.68% | +4.52% | written |
| hdll | grounded | tt_025C_1v80 | xnor2_1 (core) | 3.80% | +3.80% | written |
| hdll | grounded | tt_025C_1v80 | inv_1 (core) | 7.91% | +5.25% | written |
| hdll | grounded | tt_025C_1v80 | nand2_1 (core) | 6.13% | +6.06% | written |
| hdll | grounded | ss_n40C_1v44 | library | 14.91% | -3.77% | left out |
| hdll | grounded | ss_n40C_1v44 | xnor2_1 (core) | 9.56% | -5.03% | left out with its corner |
| hdll | grounded | ss_n40C_1v44 | inv_1 (core) | 21.91% | +1.77% | left out with its corner |
| hdll | grounded | ss_n40C_1v44 | nand2_1 (core) | 21.30% | +2.15% | left out with its corner |
| hdll | grounded | ff_100C_1v95 | library | 14.41% | +14.17% | left out |
| hdll | grounded | ff_100C_1v95 | xnor2_1 (core) | 13.52% | +13.43% | left out with its corner |
| hdll | grounded | ff_100C_1v95 | inv_1 (core) | 16.37% | +16.14% | left out with its corner |
| hdll | grounded | ff_100C_1v95 | nand2_1 (core) | 18.52% | +16.93% | left out with its corner |
| hdll | reduced | tt_025C_1v80 | library | 5.02% | +4.86% | written |
| hdll | reduced | tt_025C_1v80 | xnor2_1 (core) | 4.17% | +4.17% | written |
| hdll | reduced | tt_025C_1v80 | inv_1 (core) | 7.98% | +5.18% | written |
| hdll | reduced | tt_025C_1v80 | nand2_1 (core) | 6.12% | +6.11% | written |
| hdll | reduced | ss_n40C_1v44 | library | 14.68% | -3.42% | left out |
| hdll | reduced | ss_n40C_1v44 | xnor2_1 (core) | 8.56% | -4.23% | left out with its corner |
| hdll | reduced | ss_n40C_1v44 | inv_1 (core) | 21.88% | +1.26% | left out with its corner |
| hdll | reduced | ss_n40C_1v44 | nand2_1 (core) | 21.33% | +1.45% | left out with its corner |
| hdll | reduced | ff_100C_1v95 | library | 14.76% | +14.60% | left out |
| hdll | reduced | ff_100C_1v95 | xnor2_1 (core) | 14.04% | +13.89% | left out with its corner |
| hdll | reduced | ff_100C_1v95 | inv_1 (core) | 16.52% | +16.21% | left out with its corner |
| hdll | reduced | ff_100C_1v95 | nand2_1 (core) | 18.50% | +17.51% | left out with its corner |

## Timed paths

Run: make -j 3 full and the full checks on commit 3e02a98

Command: `scripts/timed_path.py --jobs 2 --cells cells.toml --netlist 'build/netlists/{lib}/{policy}/{cell}.spice' --path flow/timed_path.toml --path flow/one_stage_path.toml --path flow/inv_chain_path.toml --path flow/nand_chain_path.toml --path flow/xnor_b_high_path.toml --path flow/xnor_b_low_path.toml --run-root build/timed-paths-full --csv build/report/timed-paths-full.csv --markdown build/report/timed-paths-full.md --run 'make -j 3 full and the full checks on commit 3e02a98' build/full/lib/hd/coupled/sky130_fd_sc_hd__tt_025C_1v80.lib build/full/lib/hdll/coupled/sky130_fd_sc_hdll__tt_025C_1v80.lib build/full/lib/hd/plain/sky130_fd_sc_hd__tt_025C_1v80.lib build/full/lib/hdll/plain/sky130_fd_sc_hdll__tt_025C_1v80.lib build/full/lib/hd/grounded/sky130_fd_sc_hd__tt_025C_1v80.lib build/full/lib/hdll/grounded/sky130_fd_sc_hdll__tt_025C_1v80.lib build/full/lib/hd/reduced/sky130_fd_sc_hd__tt_025C_1v80.lib build/full/lib/hdll/reduced/sky130_fd_sc_hdll__tt_025C_1v80.lib build/full/lib/hd/plain/sky130_fd_sc_hd__ss_n40C_1v44.lib build/full/lib/hdll/plain/sky130_fd_sc_hdll__ss_n40C_1v44.lib build/full/lib/hd/plain/sky130_fd_sc_hd__ff_100C_1v95.lib build/full/lib/hdll/plain/sky130_fd_sc_hdll__ff_100C_1v95.lib`

Date: 2026-12-22 06:40 UTC

Paths:

- `timed_path`: 5 stages (xnor2_1 A, inv_1 A, nand2_1 A, xnor2_1 A, nand2_1 B), a wire of 150 ohm and 6 fF on every stage output, 10 fF on the output port, input slew 0.1 ns.
- `one_stage`: 1 stage (inv_1 A), no wire, no load on the output port, whose net also drives 2 branches off the path (inv_1 into inv_1, nand2_1 into inv_1), input slews 0.5 and 0.05 ns.
- `inv_chain`: 8 stages (inv_1 A, inv_1 A, inv_1 A, inv_1 A, inv_1 A, inv_1 A, inv_1 A, inv_1 A), no wire, no load on the output port, 3 branches off the path on stage outputs (inv_1 into inv_1 on every stage, inv_1 into inv_1 on every stage, inv_1 into inv_1 on every stage), input slews 0.5 and 0.05 ns.
- `nand_chain`: 8 stages (nand2_1 A, nand2_1 A, nand2_1 A, nand2_1 A, nand2_1 A, nand2_1 A, nand2_1 A, nand2_1 A), no wire, no load on the output port, 2 branches off the path on stage outputs (nand2_1 into inv_1 on every stage, nand2_1 into inv_1 on every stage), input slews 0.5 and 0.05 ns.
- `xnor_b_high`: 1 stage (inv_1 A), no wire, no load on the output port, whose net also drives 2 branches off the path (xnor2_1 into inv_1, xnor2_1 into inv_1), input slews 0.5 and 0.05 ns.
- `xnor_b_low`: 1 stage (inv_1 A), no wire, no load on the output port, whose net also drives 2 branches off the path (xnor2_1 into inv_1, xnor2_1 into inv_1), input slews 0.5 and 0.05 ns.

Each row compares OpenSTA's arrival at the path's output with one ngspice run of the whole path, for a rising and a falling input edge, first with the delays that OpenSTA computes from the Liberty and again after OpenSTA reads back the SDF that it wrote (the SDF columns). An error is OpenSTA minus ngspice in percent of ngspice, and a row passes when all four errors are within 10%. The read-back must also annotate every cell arc and every wire of the path, because an arc that the SDF leaves out keeps its Liberty delay and would pass unseen.

Where the library carries LVF tables, a second OpenSTA run in POCV mode gives the late sigma of each path (the sigma columns). The sigma is not judged against ngspice. Each stage's sigma and the path sigma must agree with a hand calculation from the library's own tables within 1%, or the row fails. OpenSTA counts a stage whose arc has no sigma table (ocv_sigma or ocv_std_dev) for its edge as zero, so a path sigma is given only where every stage has one. Elsewhere the sigma column shows partial LVF, the verdict names the stages without tables, and the sigma of every stage is still checked. A library without LVF tables shows no LVF.

| Path | Input slew, ns | Library | Policy | Corner | OpenSTA rise, ps | Sigma rise, ps | ngspice rise, ps | Error rise | OpenSTA fall, ps | Sigma fall, ps | ngspice fall, ps | Error fall | SDF rise, ps | SDF error rise | SDF fall, ps | SDF error fall | Verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| timed_path | 0.1 | hd | coupled | tt_025C_1v80 | 723.5 | 11.81 | 720.7 | +0.39% | 816.6 | 13.75 | 847.8 | -3.68% | 723.4 | +0.37% | 816.6 | -3.68% | pass |
| timed_path | 0.1 | hdll | coupled | tt_025C_1v80 | 792.7 | 12.31 | 787.8 | +0.62% | 899.1 | 14.82 | 931.4 | -3.47% | 792.6 | +0.60% | 899.1 | -3.47% | pass |
| timed_path | 0.1 | hd | plain | tt_025C_1v80 | 643.4 | 10.76 | 635.0 | +1.32% | 734.4 | 12.42 | 762.7 | -3.71% | 643.2 | +1.29% | 734.3 | -3.72% | pass |
| timed_path | 0.1 | hdll | plain | tt_025C_1v80 | 702.7 | 11.13 | 692.0 | +1.54% | 807.3 | 13.35 | 837.5 | -3.60% | 702.5 | +1.51% | 807.2 | -3.61% | pass |
| timed_path | 0.1 | hd | grounded | tt_025C_1v80 | 718.8 | 11.79 | 715.7 | +0.43% | 813.2 | 13.73 | 844.6 | -3.71% | 718.8 | +0.43% | 813.2 | -3.71% | pass |
| timed_path | 0.1 | hdll | grounded | tt_025C_1v80 | 787.5 | 12.28 | 782.2 | +0.68% | 895.1 | 14.80 | 927.6 | -3.50% | 787.5 | +0.68% | 895.0 | -3.51% | pass |
| timed_path | 0.1 | hd | reduced | tt_025C_1v80 | 723.6 | 11.81 | 720.7 | +0.40% | 816.6 | 13.75 | 847.8 | -3.68% | 723.5 | +0.39% | 816.6 | -3.68% | pass |
| timed_path | 0.1 | hdll | reduced | tt_025C_1v80 | 792.7 | 12.31 | 787.8 | +0.62% | 899.2 | 14.82 | 931.4 | -3.46% | 792.7 | +0.62% | 899.1 | -3.47% | pass |
| timed_path | 0.1 | hd | plain | ss_n40C_1v44 | 1747.7 | no LVF | 1653.7 | +5.68% | 1947.8 | no LVF | 2021.2 | -3.63% | 1747.6 | +5.68% | 1947.8 | -3.63% | pass |
| timed_path | 0.1 | hdll | plain | ss_n40C_1v44 | 1999.9 | no LVF | 1883.5 | +6.18% | 2218.3 | no LVF | 2288.8 | -3.08% | 1999.8 | +6.17% | 2218.2 | -3.08% | pass |
| timed_path | 0.1 | hd | plain | ff_100C_1v95 | 514.4 | no LVF | 513.6 | +0.15% | 570.7 | no LVF | 586.8 | -2.75% | 514.4 | +0.15% | 570.7 | -2.75% | pass |
| timed_path | 0.1 | hdll | plain | ff_100C_1v95 | 525.1 | no LVF | 524.4 | +0.14% | 616.4 | no LVF | 636.7 | -3.19% | 525.0 | +0.12% | 616.3 | -3.21% | pass |
| one_stage | 0.5 | hd | coupled | tt_025C_1v80 | 94.7 | 15.69 | 90.5 | +4.63% | 235.1 | 5.14 | 234.7 | +0.16% | 94.7 | +4.63% | 235.1 | +0.16% | pass |
| one_stage | 0.5 | hdll | coupled | tt_025C_1v80 | 99.0 | 15.83 | 94.1 | +5.18% | 274.5 | 4.92 | 274.2 | +0.11% | 99.0 | +5.18% | 274.5 | +0.11% | pass |
| one_stage | 0.5 | hd | plain | tt_025C_1v80 | 79.3 | 15.56 | 74.7 | +6.16% | 216.6 | 5.10 | 216.4 | +0.09% | 79.3 | +6.16% | 216.6 | +0.09% | pass |
| one_stage | 0.5 | hdll | plain | tt_025C_1v80 | 82.0 | 15.73 | 77.3 | +6.03% | 253.4 | 4.79 | 254.6 | -0.46% | 82.0 | +6.03% | 253.4 | -0.46% | pass |
| one_stage | 0.5 | hd | grounded | tt_025C_1v80 | 93.8 | 15.68 | 90.3 | +3.83% | 234.0 | 5.08 | 234.4 | -0.16% | 93.8 | +3.83% | 234.0 | -0.16% | pass |
| one_stage | 0.5 | hdll | grounded | tt_025C_1v80 | 98.2 | 15.82 | 94.0 | +4.49% | 273.3 | 4.92 | 273.9 | -0.22% | 98.2 | +4.49% | 273.3 | -0.22% | pass |
| one_stage | 0.5 | hd | reduced | tt_025C_1v80 | 94.7 | 15.69 | 90.5 | +4.63% | 235.1 | 5.14 | 234.7 | +0.16% | 94.7 | +4.63% | 235.1 | +0.16% | pass |
| one_stage | 0.5 | hdll | reduced | tt_025C_1v80 | 99.0 | 15.83 | 94.1 | +5.18% | 274.5 | 4.93 | 274.2 | +0.11% | 99.0 | +5.18% | 274.5 | +0.11% | pass |
| one_stage | 0.5 | hd | plain | ss_n40C_1v44 | 212.7 | no LVF | 209.5 | +1.52% | 437.2 | no LVF | 433.0 | +0.96% | 212.7 | +1.52% | 437.2 | +0.96% | pass |
| one_stage | 0.5 | hdll | plain | ss_n40C_1v44 | 216.6 | no LVF | 212.8 | +1.77% | 467.5 | no LVF | 463.3 | +0.90% | 216.6 | +1.77% | 467.5 | +0.90% | pass |
| one_stage | 0.5 | hd | plain | ff_100C_1v95 | 41.5 | no LVF | 39.7 | +4.51% | 140.7 | no LVF | 141.5 | -0.56% | 41.5 | +4.51% | 140.7 | -0.56% | pass |
| one_stage | 0.5 | hdll | plain | ff_100C_1v95 | 36.0 | no LVF | 33.0 | +8.95% | 182.1 | no LVF | 183.6 | -0.83% | 36.0 | +8.95% | 182.1 | -0.83% | pass |
| one_stage | 0.05 | hd | coupled | tt_025C_1v80 | 42.0 | 2.32 | 40.0 | +4.97% | 75.0 | 1.33 | 72.2 | +3.94% | 42.0 | +4.97% | 75.0 | +3.94% | pass |
| one_stage | 0.05 | hdll | coupled | tt_025C_1v80 | 43.6 | 2.39 | 41.4 | +5.39% | 85.8 | 1.54 | 83.0 | +3.38% | 43.6 | +5.39% | 85.8 | +3.38% | pass |
| one_stage | 0.05 | hd | plain | tt_025C_1v80 | 37.0 | 2.16 | 35.2 | +5.08% | 65.8 | 1.16 | 63.4 | +3.79% | 37.0 | +5.08% | 65.8 | +3.79% | pass |
| one_stage | 0.05 | hdll | plain | tt_025C_1v80 | 38.2 | 2.20 | 36.4 | +5.05% | 75.0 | 1.32 | 72.6 | +3.29% | 38.2 | +5.05% | 75.0 | +3.29% | pass |
| one_stage | 0.05 | hd | grounded | tt_025C_1v80 | 41.6 | 2.31 | 39.8 | +4.43% | 74.1 | 1.31 | 71.9 | +2.99% | 41.6 | +4.43% | 74.1 | +2.99% | pass |
| one_stage | 0.05 | hdll | grounded | tt_025C_1v80 | 43.1 | 2.37 | 41.2 | +4.55% | 84.9 | 1.52 | 82.8 | +2.50% | 43.1 | +4.55% | 84.9 | +2.50% | pass |
| one_stage | 0.05 | hd | reduced | tt_025C_1v80 | 42.0 | 2.32 | 40.0 | +4.97% | 74.9 | 1.33 | 72.2 | +3.80% | 42.0 | +4.97% | 74.9 | +3.80% | pass |
| one_stage | 0.05 | hdll | reduced | tt_025C_1v80 | 43.6 | 2.39 | 41.4 | +5.39% | 85.8 | 1.54 | 83.0 | +3.38% | 43.6 | +5.39% | 85.8 | +3.38% | pass |
| one_stage | 0.05 | hd | plain | ss_n40C_1v44 | 51.7 | no LVF | 49.7 | +3.98% | 146.7 | no LVF | 141.2 | +3.87% | 51.7 | +3.98% | 146.7 | +3.87% | pass |
| one_stage | 0.05 | hdll | plain | ss_n40C_1v44 | 53.0 | no LVF | 50.9 | +4.16% | 175.0 | no LVF | 169.8 | +3.03% | 53.0 | +4.16% | 175.0 | +3.03% | pass |
| one_stage | 0.05 | hd | plain | ff_100C_1v95 | 31.3 | no LVF | 29.7 | +5.29% | 55.7 | no LVF | 53.3 | +4.48% | 31.3 | +5.29% | 55.7 | +4.48% | pass |
| one_stage | 0.05 | hdll | plain | ff_100C_1v95 | 32.3 | no LVF | 30.7 | +5.38% | 60.3 | no LVF | 57.7 | +4.43% | 32.3 | +5.38% | 60.3 | +4.43% | pass |
| inv_chain | 0.5 | hd | coupled | tt_025C_1v80 | 841.7 | 18.15 | 877.6 | -4.09% | 964.4 | 11.89 | 995.8 | -3.15% | 841.8 | -4.08% | 964.5 | -3.14% | pass |
| inv_chain | 0.5 | hdll | coupled | tt_025C_1v80 | 949.6 | 18.87 | 995.2 | -4.58% | 1092.4 | 12.69 | 1131.6 | -3.46% | 949.6 | -4.58% | 1092.6 | -3.44% | pass |
| inv_chain | 0.5 | hd | plain | tt_025C_1v80 | 711.0 | 17.49 | 737.9 | -3.65% | 833.9 | 10.73 | 858.7 | -2.89% | 711.0 | -3.65% | 833.9 | -2.89% | pass |
| inv_chain | 0.5 | hdll | plain | tt_025C_1v80 | 803.6 | 18.03 | 836.1 | -3.89% | 949.2 | 11.23 | 977.3 | -2.88% | 803.5 | -3.90% | 949.1 | -2.89% | pass |
| inv_chain | 0.5 | hd | grounded | tt_025C_1v80 | 833.6 | 18.13 | 866.8 | -3.84% | 956.2 | 11.81 | 984.3 | -2.85% | 833.6 | -3.84% | 956.4 | -2.83% | pass |
| inv_chain | 0.5 | hdll | grounded | tt_025C_1v80 | 942.2 | 18.81 | 985.0 | -4.34% | 1085.2 | 12.61 | 1120.9 | -3.19% | 942.1 | -4.35% | 1085.1 | -3.19% | pass |
| inv_chain | 0.5 | hd | reduced | tt_025C_1v80 | 841.9 | 18.16 | 877.6 | -4.07% | 964.7 | 11.89 | 995.8 | -3.12% | 841.8 | -4.08% | 964.6 | -3.13% | pass |
| inv_chain | 0.5 | hdll | reduced | tt_025C_1v80 | 949.8 | 18.87 | 995.2 | -4.56% | 1092.5 | 12.70 | 1131.6 | -3.45% | 949.8 | -4.56% | 1092.6 | -3.44% | pass |
| inv_chain | 0.5 | hd | plain | ss_n40C_1v44 | 1655.0 | no LVF | 1752.0 | -5.54% | 1832.3 | no LVF | 1940.2 | -5.56% | 1654.9 | -5.54% | 1832.2 | -5.57% | pass |
| inv_chain | 0.5 | hdll | plain | ss_n40C_1v44 | 1934.9 | no LVF | 2039.3 | -5.12% | 2138.7 | no LVF | 2252.7 | -5.06% | 1934.9 | -5.12% | 2138.5 | -5.07% | pass |
| inv_chain | 0.5 | hd | plain | ff_100C_1v95 | 585.8 | no LVF | 591.2 | -0.91% | 666.4 | no LVF | 676.1 | -1.44% | 585.8 | -0.91% | 666.6 | -1.41% | pass |
| inv_chain | 0.5 | hdll | plain | ff_100C_1v95 | 619.5 | no LVF | 635.8 | -2.57% | 742.5 | no LVF | 758.4 | -2.10% | 619.6 | -2.56% | 742.5 | -2.10% | pass |
| inv_chain | 0.05 | hd | coupled | tt_025C_1v80 | 718.7 | 9.13 | 763.9 | -5.92% | 751.5 | 9.69 | 793.9 | -5.34% | 718.9 | -5.89% | 751.7 | -5.31% | pass |
| inv_chain | 0.05 | hdll | coupled | tt_025C_1v80 | 821.4 | 10.21 | 876.2 | -6.25% | 861.0 | 10.94 | 910.2 | -5.40% | 821.6 | -6.23% | 861.3 | -5.37% | pass |
| inv_chain | 0.05 | hd | plain | tt_025C_1v80 | 601.1 | 7.88 | 635.5 | -5.41% | 629.2 | 8.32 | 661.9 | -4.95% | 601.1 | -5.41% | 629.2 | -4.95% | pass |
| inv_chain | 0.05 | hdll | plain | tt_025C_1v80 | 687.5 | 8.70 | 728.6 | -5.65% | 722.1 | 9.27 | 758.8 | -4.84% | 687.4 | -5.66% | 722.0 | -4.85% | pass |
| inv_chain | 0.05 | hd | grounded | tt_025C_1v80 | 711.1 | 9.06 | 753.5 | -5.63% | 743.6 | 9.61 | 782.7 | -5.00% | 711.1 | -5.63% | 743.8 | -4.97% | pass |
| inv_chain | 0.05 | hdll | grounded | tt_025C_1v80 | 814.3 | 10.12 | 866.2 | -5.99% | 853.7 | 10.84 | 899.5 | -5.10% | 814.2 | -6.01% | 853.6 | -5.11% | pass |
| inv_chain | 0.05 | hd | reduced | tt_025C_1v80 | 718.9 | 9.14 | 763.9 | -5.89% | 751.8 | 9.69 | 793.9 | -5.30% | 718.9 | -5.89% | 751.7 | -5.31% | pass |
| inv_chain | 0.05 | hdll | reduced | tt_025C_1v80 | 821.7 | 10.22 | 876.2 | -6.22% | 861.3 | 10.95 | 910.2 | -5.37% | 821.7 | -6.22% | 861.3 | -5.37% | pass |
| inv_chain | 0.05 | hd | plain | ss_n40C_1v44 | 1426.9 | no LVF | 1538.5 | -7.26% | 1540.9 | no LVF | 1650.0 | -6.61% | 1426.8 | -7.26% | 1540.8 | -6.62% | pass |
| inv_chain | 0.05 | hdll | plain | ss_n40C_1v44 | 1704.4 | no LVF | 1824.2 | -6.57% | 1846.6 | no LVF | 1960.8 | -5.82% | 1704.3 | -6.57% | 1846.4 | -5.83% | pass |
| inv_chain | 0.05 | hd | plain | ff_100C_1v95 | 522.4 | no LVF | 533.4 | -2.07% | 542.0 | no LVF | 552.5 | -1.90% | 522.6 | -2.03% | 542.2 | -1.86% | pass |
| inv_chain | 0.05 | hdll | plain | ff_100C_1v95 | 553.7 | no LVF | 576.5 | -3.95% | 575.4 | no LVF | 595.2 | -3.32% | 553.9 | -3.91% | 575.6 | -3.29% | pass |
| nand_chain | 0.5 | hd | coupled | tt_025C_1v80 | 831.5 | 17.30 | 871.6 | -4.60% | 928.1 | 11.52 | 961.8 | -3.50% | 831.4 | -4.61% | 928.0 | -3.51% | pass |
| nand_chain | 0.5 | hdll | coupled | tt_025C_1v80 | 929.4 | 18.06 | 980.6 | -5.22% | 1048.8 | 12.29 | 1089.7 | -3.75% | 929.5 | -5.21% | 1048.9 | -3.74% | pass |
| nand_chain | 0.5 | hd | plain | tt_025C_1v80 | 678.1 | 16.60 | 706.6 | -4.04% | 778.9 | 10.29 | 801.6 | -2.84% | 678.1 | -4.04% | 778.8 | -2.85% | pass |
| nand_chain | 0.5 | hdll | plain | tt_025C_1v80 | 761.8 | 17.18 | 799.2 | -4.68% | 885.6 | 10.93 | 915.4 | -3.25% | 761.6 | -4.70% | 885.6 | -3.25% | pass |
| nand_chain | 0.5 | hd | grounded | tt_025C_1v80 | 817.7 | 17.24 | 855.4 | -4.41% | 914.3 | 11.38 | 945.1 | -3.26% | 817.8 | -4.39% | 914.2 | -3.27% | pass |
| nand_chain | 0.5 | hdll | grounded | tt_025C_1v80 | 913.9 | 17.91 | 961.8 | -4.98% | 1033.4 | 12.14 | 1070.7 | -3.48% | 913.9 | -4.98% | 1033.3 | -3.49% | pass |
| nand_chain | 0.5 | hd | reduced | tt_025C_1v80 | 831.5 | 17.30 | 871.6 | -4.60% | 928.1 | 11.52 | 961.8 | -3.50% | 831.5 | -4.60% | 928.1 | -3.50% | pass |
| nand_chain | 0.5 | hdll | reduced | tt_025C_1v80 | 929.5 | 18.05 | 980.6 | -5.21% | 1048.7 | 12.28 | 1089.7 | -3.76% | 929.6 | -5.20% | 1048.8 | -3.75% | pass |
| nand_chain | 0.5 | hd | plain | ss_n40C_1v44 | 1545.9 | no LVF | 1651.3 | -6.38% | 1693.3 | no LVF | 1790.9 | -5.45% | 1545.9 | -6.38% | 1693.4 | -5.44% | pass |
| nand_chain | 0.5 | hdll | plain | ss_n40C_1v44 | 1795.6 | no LVF | 1903.5 | -5.67% | 1964.9 | no LVF | 2062.9 | -4.75% | 1795.6 | -5.67% | 1964.9 | -4.75% | pass |
| nand_chain | 0.5 | hd | plain | ff_100C_1v95 | 558.8 | no LVF | 563.4 | -0.82% | 612.8 | no LVF | 619.2 | -1.03% | 558.5 | -0.87% | 612.9 | -1.02% | pass |
| nand_chain | 0.5 | hdll | plain | ff_100C_1v95 | 593.4 | no LVF | 611.6 | -2.97% | 690.1 | no LVF | 707.1 | -2.40% | 593.3 | -2.99% | 690.0 | -2.41% | pass |
| nand_chain | 0.05 | hd | coupled | tt_025C_1v80 | 705.7 | 8.24 | 760.1 | -7.16% | 721.8 | 8.50 | 768.5 | -6.07% | 705.7 | -7.16% | 721.8 | -6.07% | pass |
| nand_chain | 0.05 | hdll | coupled | tt_025C_1v80 | 799.2 | 9.46 | 864.9 | -7.59% | 819.9 | 9.90 | 874.5 | -6.24% | 799.4 | -7.57% | 820.1 | -6.22% | pass |
| nand_chain | 0.05 | hd | plain | tt_025C_1v80 | 568.4 | 6.81 | 608.1 | -6.53% | 583.1 | 6.98 | 616.4 | -5.41% | 568.4 | -6.53% | 583.2 | -5.39% | pass |
| nand_chain | 0.05 | hdll | plain | tt_025C_1v80 | 646.0 | 7.92 | 696.2 | -7.21% | 664.6 | 8.26 | 706.1 | -5.88% | 645.9 | -7.23% | 664.5 | -5.89% | pass |
| nand_chain | 0.05 | hd | grounded | tt_025C_1v80 | 692.3 | 8.07 | 744.3 | -6.98% | 708.2 | 8.32 | 752.4 | -5.87% | 692.4 | -6.97% | 708.2 | -5.87% | pass |
| nand_chain | 0.05 | hdll | grounded | tt_025C_1v80 | 784.1 | 9.30 | 846.3 | -7.35% | 804.5 | 9.73 | 855.6 | -5.98% | 784.0 | -7.36% | 804.4 | -5.99% | pass |
| nand_chain | 0.05 | hd | reduced | tt_025C_1v80 | 705.7 | 8.24 | 760.1 | -7.16% | 721.8 | 8.50 | 768.5 | -6.07% | 705.8 | -7.15% | 721.8 | -6.07% | pass |
| nand_chain | 0.05 | hdll | reduced | tt_025C_1v80 | 799.3 | 9.47 | 864.9 | -7.58% | 820.0 | 9.90 | 874.5 | -6.23% | 799.4 | -7.57% | 820.2 | -6.21% | pass |
| nand_chain | 0.05 | hd | plain | ss_n40C_1v44 | 1323.9 | no LVF | 1445.3 | -8.40% | 1401.3 | no LVF | 1502.3 | -6.72% | 1324.1 | -8.39% | 1401.4 | -6.72% | pass |
| nand_chain | 0.05 | hdll | plain | ss_n40C_1v44 | 1570.9 | no LVF | 1696.5 | -7.40% | 1673.9 | no LVF | 1772.8 | -5.58% | 1570.9 | -7.40% | 1674.0 | -5.57% | pass |
| nand_chain | 0.05 | hd | plain | ff_100C_1v95 | 488.7 | no LVF | 502.0 | -2.66% | 499.1 | no LVF | 509.8 | -2.11% | 488.6 | -2.68% | 499.0 | -2.13% | pass |
| nand_chain | 0.05 | hdll | plain | ff_100C_1v95 | 522.1 | no LVF | 551.8 | -5.38% | 531.9 | no LVF | 557.7 | -4.63% | 521.9 | -5.42% | 531.7 | -4.66% | pass |
| xnor_b_high | 0.5 | hd | coupled | tt_025C_1v80 | 137.6 | 15.89 | 138.2 | -0.43% | 291.0 | 5.41 | 283.3 | +2.73% | 137.6 | -0.43% | 291.0 | +2.73% | pass |
| xnor_b_high | 0.5 | hdll | coupled | tt_025C_1v80 | 143.3 | 16.08 | 143.5 | -0.14% | 331.4 | 5.22 | 324.7 | +2.08% | 143.3 | -0.14% | 331.4 | +2.08% | pass |
| xnor_b_high | 0.5 | hd | plain | tt_025C_1v80 | 111.7 | 15.73 | 114.2 | -2.21% | 259.5 | 5.27 | 252.3 | +2.85% | 111.7 | -2.21% | 259.5 | +2.85% | pass |
| xnor_b_high | 0.5 | hdll | plain | tt_025C_1v80 | 116.8 | 15.92 | 118.5 | -1.46% | 299.5 | 4.99 | 292.4 | +2.42% | 116.8 | -1.46% | 299.5 | +2.42% | pass |
| xnor_b_high | 0.5 | hd | grounded | tt_025C_1v80 | 135.9 | 15.89 | 138.4 | -1.80% | 288.9 | 5.35 | 283.2 | +2.02% | 135.9 | -1.80% | 288.9 | +2.02% | pass |
| xnor_b_high | 0.5 | hdll | grounded | tt_025C_1v80 | 141.7 | 16.06 | 143.8 | -1.44% | 329.7 | 5.21 | 324.8 | +1.50% | 141.7 | -1.44% | 329.7 | +1.50% | pass |
| xnor_b_high | 0.5 | hd | reduced | tt_025C_1v80 | 137.6 | 15.89 | 138.2 | -0.43% | 291.0 | 5.40 | 283.3 | +2.73% | 137.6 | -0.43% | 291.0 | +2.73% | pass |
| xnor_b_high | 0.5 | hdll | reduced | tt_025C_1v80 | 143.3 | 16.08 | 143.5 | -0.14% | 331.4 | 5.22 | 324.7 | +2.08% | 143.3 | -0.14% | 331.4 | +2.08% | pass |
| xnor_b_high | 0.5 | hd | plain | ss_n40C_1v44 | 244.7 | no LVF | 249.7 | -1.99% | 494.4 | no LVF | 481.2 | +2.74% | 244.7 | -1.99% | 494.4 | +2.74% | pass |
| xnor_b_high | 0.5 | hdll | plain | ss_n40C_1v44 | 251.2 | no LVF | 253.9 | -1.07% | 539.8 | no LVF | 523.3 | +3.16% | 251.2 | -1.07% | 539.8 | +3.16% | pass |
| xnor_b_high | 0.5 | hd | plain | ff_100C_1v95 | 68.5 | no LVF | 73.8 | -7.15% | 174.6 | no LVF | 169.7 | +2.91% | 68.5 | -7.15% | 174.6 | +2.91% | pass |
| xnor_b_high | 0.5 | hdll | plain | ff_100C_1v95 | 66.9 | no LVF | 69.9 | -4.22% | 220.8 | no LVF | 215.6 | +2.42% | 66.9 | -4.22% | 220.8 | +2.42% | pass |
| xnor_b_high | 0.05 | hd | coupled | tt_025C_1v80 | 55.7 | 2.90 | 54.4 | +2.33% | 105.5 | 2.00 | 98.1 | +7.56% | 55.7 | +2.33% | 105.5 | +7.56% | pass |
| xnor_b_high | 0.05 | hdll | coupled | tt_025C_1v80 | 58.2 | 2.98 | 56.6 | +2.79% | 121.9 | 2.38 | 113.4 | +7.48% | 58.2 | +2.79% | 121.9 | +7.48% | pass |
| xnor_b_high | 0.05 | hd | plain | tt_025C_1v80 | 46.4 | 2.54 | 46.4 | +0.02% | 86.3 | 1.61 | 80.6 | +7.05% | 46.4 | +0.02% | 86.3 | +7.05% | pass |
| xnor_b_high | 0.05 | hdll | plain | tt_025C_1v80 | 48.4 | 2.59 | 48.0 | +0.77% | 99.5 | 1.88 | 92.9 | +7.06% | 48.4 | +0.77% | 99.5 | +7.06% | pass |
| xnor_b_high | 0.05 | hd | grounded | tt_025C_1v80 | 55.0 | 2.87 | 54.6 | +0.70% | 104.0 | 1.97 | 98.5 | +5.55% | 55.0 | +0.70% | 104.0 | +5.55% | pass |
| xnor_b_high | 0.05 | hdll | grounded | tt_025C_1v80 | 57.5 | 2.95 | 56.9 | +1.14% | 120.4 | 2.33 | 114.0 | +5.57% | 57.5 | +1.14% | 120.4 | +5.57% | pass |
| xnor_b_high | 0.05 | hd | reduced | tt_025C_1v80 | 55.7 | 2.90 | 54.4 | +2.33% | 105.6 | 2.01 | 98.1 | +7.66% | 55.7 | +2.33% | 105.6 | +7.66% | pass |
| xnor_b_high | 0.05 | hdll | reduced | tt_025C_1v80 | 58.2 | 2.99 | 56.6 | +2.79% | 121.9 | 2.38 | 113.4 | +7.48% | 58.2 | +2.79% | 121.9 | +7.48% | pass |
| xnor_b_high | 0.05 | hd | plain | ss_n40C_1v44 | 64.1 | no LVF | 64.6 | -0.71% | 204.3 | no LVF | 190.4 | +7.29% | 64.1 | -0.71% | 204.3 | +7.29% | pass |
| xnor_b_high | 0.05 | hdll | plain | ss_n40C_1v44 | 66.3 | no LVF | 66.5 | -0.29% | 248.1 | no LVF | 230.8 | +7.49% | 66.3 | -0.29% | 248.1 | +7.49% | pass |
| xnor_b_high | 0.05 | hd | plain | ff_100C_1v95 | 40.8 | no LVF | 41.3 | -1.15% | 74.0 | no LVF | 68.6 | +7.89% | 40.8 | -1.15% | 74.0 | +7.89% | pass |
| xnor_b_high | 0.05 | hdll | plain | ff_100C_1v95 | 42.6 | no LVF | 42.6 | +0.07% | 79.1 | no LVF | 73.5 | +7.59% | 42.6 | +0.07% | 79.1 | +7.59% | pass |
| xnor_b_low | 0.5 | hd | coupled | tt_025C_1v80 | 137.6 | 15.89 | 129.2 | +6.50% | 291.0 | 5.41 | 298.2 | -2.42% | 137.6 | +6.50% | 291.0 | -2.42% | pass |
| xnor_b_low | 0.5 | hdll | coupled | tt_025C_1v80 | 143.3 | 16.08 | 134.9 | +6.20% | 331.4 | 5.22 | 342.0 | -3.10% | 143.3 | +6.20% | 331.4 | -3.10% | pass |
| xnor_b_low | 0.5 | hd | plain | tt_025C_1v80 | 111.7 | 15.73 | 103.7 | +7.69% | 259.5 | 5.27 | 269.3 | -3.63% | 111.7 | +7.69% | 259.5 | -3.63% | pass |
| xnor_b_low | 0.5 | hdll | plain | tt_025C_1v80 | 116.8 | 15.92 | 108.5 | +7.66% | 299.5 | 4.99 | 312.1 | -4.02% | 116.8 | +7.66% | 299.5 | -4.02% | pass |
| xnor_b_low | 0.5 | hd | grounded | tt_025C_1v80 | 135.9 | 15.89 | 129.4 | +5.01% | 288.9 | 5.35 | 298.0 | -3.07% | 135.9 | +5.01% | 288.9 | -3.07% | pass |
| xnor_b_low | 0.5 | hdll | grounded | tt_025C_1v80 | 141.7 | 16.06 | 135.2 | +4.78% | 329.7 | 5.21 | 341.9 | -3.58% | 141.7 | +4.78% | 329.7 | -3.58% | pass |
| xnor_b_low | 0.5 | hd | reduced | tt_025C_1v80 | 137.6 | 15.89 | 129.2 | +6.50% | 291.0 | 5.40 | 298.2 | -2.42% | 137.6 | +6.50% | 291.0 | -2.42% | pass |
| xnor_b_low | 0.5 | hdll | reduced | tt_025C_1v80 | 143.3 | 16.08 | 134.9 | +6.20% | 331.4 | 5.22 | 342.0 | -3.10% | 143.3 | +6.20% | 331.4 | -3.10% | pass |
| xnor_b_low | 0.5 | hd | plain | ss_n40C_1v44 | 244.7 | no LVF | 238.8 | +2.45% | 494.4 | no LVF | 502.3 | -1.58% | 244.7 | +2.45% | 494.4 | -1.58% | pass |
| xnor_b_low | 0.5 | hdll | plain | ss_n40C_1v44 | 251.2 | no LVF | 243.4 | +3.20% | 539.8 | no LVF | 553.3 | -2.44% | 251.2 | +3.20% | 539.8 | -2.44% | pass |
| xnor_b_low | 0.5 | hd | plain | ff_100C_1v95 | 68.5 | no LVF | 64.6 | +5.97% | 174.6 | no LVF | 184.7 | -5.46% | 68.5 | +5.97% | 174.6 | -5.46% | pass |
| xnor_b_low | 0.5 | hdll | plain | ff_100C_1v95 | 66.9 | no LVF | 61.9 | +8.05% | 220.8 | no LVF | 232.4 | -4.97% | 66.9 | +8.05% | 220.8 | -4.97% | pass |
| xnor_b_low | 0.05 | hd | coupled | tt_025C_1v80 | 55.7 | 2.90 | 51.4 | +8.44% | 105.5 | 2.00 | 107.9 | -2.20% | 55.7 | +8.44% | 105.5 | -2.20% | pass |
| xnor_b_low | 0.05 | hdll | coupled | tt_025C_1v80 | 58.2 | 2.98 | 53.5 | +8.71% | 121.9 | 2.38 | 126.2 | -3.39% | 58.2 | +8.71% | 121.9 | -3.39% | pass |
| xnor_b_low | 0.05 | hd | plain | tt_025C_1v80 | 46.4 | 2.54 | 43.3 | +7.18% | 86.3 | 1.61 | 89.9 | -4.00% | 46.4 | +7.18% | 86.3 | -4.00% | pass |
| xnor_b_low | 0.05 | hdll | plain | tt_025C_1v80 | 48.4 | 2.59 | 45.0 | +7.67% | 99.5 | 1.88 | 105.0 | -5.22% | 48.4 | +7.67% | 99.5 | -5.22% | pass |
| xnor_b_low | 0.05 | hd | grounded | tt_025C_1v80 | 55.0 | 2.87 | 51.5 | +6.77% | 104.0 | 1.97 | 107.9 | -3.61% | 55.0 | +6.77% | 104.0 | -3.61% | pass |
| xnor_b_low | 0.05 | hdll | grounded | tt_025C_1v80 | 57.5 | 2.95 | 53.7 | +6.99% | 120.4 | 2.33 | 126.2 | -4.61% | 57.5 | +6.99% | 120.4 | -4.61% | pass |
| xnor_b_low | 0.05 | hd | reduced | tt_025C_1v80 | 55.7 | 2.90 | 51.4 | +8.44% | 105.6 | 2.01 | 107.9 | -2.11% | 55.7 | +8.44% | 105.6 | -2.11% | pass |
| xnor_b_low | 0.05 | hdll | reduced | tt_025C_1v80 | 58.2 | 2.99 | 53.5 | +8.70% | 121.9 | 2.38 | 126.2 | -3.39% | 58.2 | +8.70% | 121.9 | -3.39% | pass |
| xnor_b_low | 0.05 | hd | plain | ss_n40C_1v44 | 64.1 | no LVF | 60.2 | +6.55% | 204.3 | no LVF | 211.8 | -3.56% | 64.1 | +6.55% | 204.3 | -3.56% | pass |
| xnor_b_low | 0.05 | hdll | plain | ss_n40C_1v44 | 66.3 | no LVF | 62.1 | +6.78% | 248.1 | no LVF | 261.1 | -4.99% | 66.3 | +6.78% | 248.1 | -4.99% | pass |
| xnor_b_low | 0.05 | hd | plain | ff_100C_1v95 | 40.8 | no LVF | 38.3 | +6.43% | 74.0 | no LVF | 77.0 | -3.86% | 40.8 | +6.43% | 74.0 | -3.86% | pass |
| xnor_b_low | 0.05 | hdll | plain | ff_100C_1v95 | 42.6 | no LVF | 40.0 | +6.59% | 79.1 | no LVF | 82.2 | -3.83% | 42.6 | +6.59% | 79.1 | -3.83% | pass |

Worst error: +8.95%

### Loads of the POCV run

The POCV run uses lumped loads (`set_delay_calculator lumped_cap`) in place of the SPEF wires and the default delay calculator of the judged arrivals, so each path sigma above belongs to other stage loads than the arrival beside it. The table gives the POCV mean arrival (at quantile 0) and its difference from the judged OpenSTA arrival, in ps and in percent of the judged arrival.

| Path | Input slew, ns | Library | Policy | Corner | POCV mean rise, ps | Difference rise, ps | Difference rise | POCV mean fall, ps | Difference fall, ps | Difference fall |
|---|---|---|---|---|---|---|---|---|---|---|
| timed_path | 0.1 | hd | coupled | tt_025C_1v80 | 725.6 | +2.1 | +0.30% | 819.2 | +2.6 | +0.32% |
| timed_path | 0.1 | hdll | coupled | tt_025C_1v80 | 795.9 | +3.2 | +0.41% | 902.1 | +3.0 | +0.34% |
| timed_path | 0.1 | hd | plain | tt_025C_1v80 | 644.6 | +1.2 | +0.19% | 736.2 | +1.8 | +0.24% |
| timed_path | 0.1 | hdll | plain | tt_025C_1v80 | 704.9 | +2.2 | +0.31% | 809.2 | +1.9 | +0.24% |
| timed_path | 0.1 | hd | grounded | tt_025C_1v80 | 721.0 | +2.2 | +0.31% | 815.9 | +2.7 | +0.33% |
| timed_path | 0.1 | hdll | grounded | tt_025C_1v80 | 790.8 | +3.3 | +0.42% | 898.2 | +3.1 | +0.35% |
| timed_path | 0.1 | hd | reduced | tt_025C_1v80 | 725.7 | +2.1 | +0.29% | 819.2 | +2.6 | +0.32% |
| timed_path | 0.1 | hdll | reduced | tt_025C_1v80 | 795.9 | +3.2 | +0.41% | 902.2 | +3.0 | +0.33% |
| one_stage | 0.5 | hd | coupled | tt_025C_1v80 | 94.7 | -0.0 | -0.02% | 235.1 | +0.0 | +0.02% |
| one_stage | 0.5 | hdll | coupled | tt_025C_1v80 | 99.0 | +0.0 | +0.04% | 274.5 | -0.0 | -0.01% |
| one_stage | 0.5 | hd | plain | tt_025C_1v80 | 79.3 | +0.0 | +0.02% | 216.6 | +0.0 | +0.00% |
| one_stage | 0.5 | hdll | plain | tt_025C_1v80 | 82.0 | +0.0 | +0.05% | 253.4 | +0.0 | +0.01% |
| one_stage | 0.5 | hd | grounded | tt_025C_1v80 | 93.8 | -0.0 | -0.05% | 234.0 | -0.0 | -0.01% |
| one_stage | 0.5 | hdll | grounded | tt_025C_1v80 | 98.2 | -0.0 | -0.02% | 273.3 | +0.0 | +0.00% |
| one_stage | 0.5 | hd | reduced | tt_025C_1v80 | 94.7 | -0.0 | -0.01% | 235.1 | +0.0 | +0.01% |
| one_stage | 0.5 | hdll | reduced | tt_025C_1v80 | 99.0 | +0.0 | +0.05% | 274.5 | +0.0 | +0.01% |
| one_stage | 0.05 | hd | coupled | tt_025C_1v80 | 42.0 | +0.0 | +0.03% | 75.0 | -0.0 | -0.04% |
| one_stage | 0.05 | hdll | coupled | tt_025C_1v80 | 43.6 | -0.0 | -0.09% | 85.8 | -0.0 | -0.03% |
| one_stage | 0.05 | hd | plain | tt_025C_1v80 | 37.0 | -0.0 | -0.01% | 65.8 | -0.0 | -0.05% |
| one_stage | 0.05 | hdll | plain | tt_025C_1v80 | 38.2 | -0.0 | -0.12% | 75.0 | -0.0 | -0.06% |
| one_stage | 0.05 | hd | grounded | tt_025C_1v80 | 41.6 | -0.0 | -0.08% | 74.1 | +0.0 | +0.05% |
| one_stage | 0.05 | hdll | grounded | tt_025C_1v80 | 43.1 | +0.0 | +0.10% | 84.9 | +0.0 | +0.05% |
| one_stage | 0.05 | hd | reduced | tt_025C_1v80 | 42.0 | +0.0 | +0.04% | 74.9 | +0.0 | +0.05% |
| one_stage | 0.05 | hdll | reduced | tt_025C_1v80 | 43.6 | -0.0 | -0.08% | 85.8 | -0.0 | -0.01% |
| inv_chain | 0.5 | hd | coupled | tt_025C_1v80 | 841.7 | -0.0 | -0.00% | 964.4 | -0.0 | -0.00% |
| inv_chain | 0.5 | hdll | coupled | tt_025C_1v80 | 949.6 | -0.0 | -0.01% | 1092.4 | -0.0 | -0.00% |
| inv_chain | 0.5 | hd | plain | tt_025C_1v80 | 711.0 | -0.0 | -0.00% | 833.9 | +0.0 | +0.00% |
| inv_chain | 0.5 | hdll | plain | tt_025C_1v80 | 803.6 | +0.0 | +0.00% | 949.2 | +0.0 | +0.00% |
| inv_chain | 0.5 | hd | grounded | tt_025C_1v80 | 833.6 | -0.0 | -0.00% | 956.2 | +0.0 | +0.00% |
| inv_chain | 0.5 | hdll | grounded | tt_025C_1v80 | 942.2 | +0.0 | +0.00% | 1085.2 | -0.0 | -0.00% |
| inv_chain | 0.5 | hd | reduced | tt_025C_1v80 | 841.9 | +0.0 | +0.00% | 964.7 | +0.0 | +0.00% |
| inv_chain | 0.5 | hdll | reduced | tt_025C_1v80 | 949.8 | -0.0 | -0.00% | 1092.5 | +0.0 | +0.00% |
| inv_chain | 0.05 | hd | coupled | tt_025C_1v80 | 718.7 | -0.0 | -0.01% | 751.5 | -0.0 | -0.00% |
| inv_chain | 0.05 | hdll | coupled | tt_025C_1v80 | 821.4 | +0.0 | +0.01% | 861.0 | +0.0 | +0.00% |
| inv_chain | 0.05 | hd | plain | tt_025C_1v80 | 601.1 | +0.0 | +0.01% | 629.2 | +0.0 | +0.00% |
| inv_chain | 0.05 | hdll | plain | tt_025C_1v80 | 687.5 | +0.0 | +0.00% | 722.1 | +0.0 | +0.01% |
| inv_chain | 0.05 | hd | grounded | tt_025C_1v80 | 711.1 | -0.0 | -0.00% | 743.6 | +0.0 | +0.00% |
| inv_chain | 0.05 | hdll | grounded | tt_025C_1v80 | 814.3 | -0.0 | -0.00% | 853.7 | +0.0 | +0.00% |
| inv_chain | 0.05 | hd | reduced | tt_025C_1v80 | 718.9 | +0.0 | +0.00% | 751.8 | +0.0 | +0.00% |
| inv_chain | 0.05 | hdll | reduced | tt_025C_1v80 | 821.7 | -0.0 | -0.01% | 861.3 | -0.0 | -0.01% |
| nand_chain | 0.5 | hd | coupled | tt_025C_1v80 | 831.5 | -0.0 | -0.00% | 928.1 | -0.0 | -0.00% |
| nand_chain | 0.5 | hdll | coupled | tt_025C_1v80 | 929.4 | -0.0 | -0.00% | 1048.8 | -0.0 | -0.00% |
| nand_chain | 0.5 | hd | plain | tt_025C_1v80 | 678.1 | +0.0 | +0.00% | 778.9 | -0.0 | -0.01% |
| nand_chain | 0.5 | hdll | plain | tt_025C_1v80 | 761.8 | +0.0 | +0.00% | 885.6 | +0.0 | +0.00% |
| nand_chain | 0.5 | hd | grounded | tt_025C_1v80 | 817.7 | +0.0 | +0.00% | 914.3 | -0.0 | -0.00% |
| nand_chain | 0.5 | hdll | grounded | tt_025C_1v80 | 913.9 | +0.0 | +0.00% | 1033.4 | +0.0 | +0.00% |
| nand_chain | 0.5 | hd | reduced | tt_025C_1v80 | 831.5 | -0.0 | -0.00% | 928.1 | +0.0 | +0.00% |
| nand_chain | 0.5 | hdll | reduced | tt_025C_1v80 | 929.5 | -0.0 | -0.00% | 1048.7 | +0.0 | +0.00% |
| nand_chain | 0.05 | hd | coupled | tt_025C_1v80 | 705.7 | +0.0 | +0.00% | 721.8 | -0.0 | -0.00% |
| nand_chain | 0.05 | hdll | coupled | tt_025C_1v80 | 799.2 | -0.0 | -0.00% | 819.9 | -0.0 | -0.00% |
| nand_chain | 0.05 | hd | plain | tt_025C_1v80 | 568.4 | -0.0 | -0.01% | 583.1 | -0.0 | -0.01% |
| nand_chain | 0.05 | hdll | plain | tt_025C_1v80 | 646.0 | +0.0 | +0.01% | 664.6 | +0.0 | +0.00% |
| nand_chain | 0.05 | hd | grounded | tt_025C_1v80 | 692.3 | +0.0 | +0.00% | 708.2 | +0.0 | +0.01% |
| nand_chain | 0.05 | hdll | grounded | tt_025C_1v80 | 784.1 | +0.0 | +0.00% | 804.5 | -0.0 | -0.00% |
| nand_chain | 0.05 | hd | reduced | tt_025C_1v80 | 705.7 | +0.0 | +0.00% | 721.8 | +0.0 | +0.00% |
| nand_chain | 0.05 | hdll | reduced | tt_025C_1v80 | 799.3 | +0.0 | +0.00% | 820.0 | +0.0 | +0.00% |
| xnor_b_high | 0.5 | hd | coupled | tt_025C_1v80 | 137.6 | +0.0 | +0.03% | 291.0 | -0.0 | -0.00% |
| xnor_b_high | 0.5 | hdll | coupled | tt_025C_1v80 | 143.3 | -0.0 | -0.03% | 331.4 | -0.0 | -0.01% |
| xnor_b_high | 0.5 | hd | plain | tt_025C_1v80 | 111.7 | -0.0 | -0.02% | 259.5 | +0.0 | +0.00% |
| xnor_b_high | 0.5 | hdll | plain | tt_025C_1v80 | 116.8 | +0.0 | +0.01% | 299.5 | +0.0 | +0.01% |
| xnor_b_high | 0.5 | hd | grounded | tt_025C_1v80 | 135.9 | +0.0 | +0.02% | 288.9 | -0.0 | -0.02% |
| xnor_b_high | 0.5 | hdll | grounded | tt_025C_1v80 | 141.7 | +0.0 | +0.03% | 329.7 | -0.0 | -0.01% |
| xnor_b_high | 0.5 | hd | reduced | tt_025C_1v80 | 137.6 | +0.0 | +0.03% | 291.0 | +0.0 | +0.00% |
| xnor_b_high | 0.5 | hdll | reduced | tt_025C_1v80 | 143.3 | -0.0 | -0.02% | 331.4 | -0.0 | -0.00% |
| xnor_b_high | 0.05 | hd | coupled | tt_025C_1v80 | 55.7 | +0.0 | +0.06% | 105.5 | +0.0 | +0.04% |
| xnor_b_high | 0.05 | hdll | coupled | tt_025C_1v80 | 58.2 | +0.0 | +0.05% | 121.9 | +0.0 | +0.02% |
| xnor_b_high | 0.05 | hd | plain | tt_025C_1v80 | 46.4 | +0.0 | +0.03% | 86.3 | -0.0 | -0.04% |
| xnor_b_high | 0.05 | hdll | plain | tt_025C_1v80 | 48.4 | -0.0 | -0.04% | 99.5 | -0.0 | -0.02% |
| xnor_b_high | 0.05 | hd | grounded | tt_025C_1v80 | 55.0 | -0.0 | -0.04% | 104.0 | +0.0 | +0.03% |
| xnor_b_high | 0.05 | hdll | grounded | tt_025C_1v80 | 57.5 | -0.0 | -0.05% | 120.4 | -0.0 | -0.03% |
| xnor_b_high | 0.05 | hd | reduced | tt_025C_1v80 | 55.7 | +0.0 | +0.05% | 105.6 | -0.0 | -0.04% |
| xnor_b_high | 0.05 | hdll | reduced | tt_025C_1v80 | 58.2 | +0.0 | +0.05% | 121.9 | +0.0 | +0.03% |
| xnor_b_low | 0.5 | hd | coupled | tt_025C_1v80 | 137.6 | +0.0 | +0.03% | 291.0 | -0.0 | -0.00% |
| xnor_b_low | 0.5 | hdll | coupled | tt_025C_1v80 | 143.3 | -0.0 | -0.03% | 331.4 | -0.0 | -0.01% |
| xnor_b_low | 0.5 | hd | plain | tt_025C_1v80 | 111.7 | -0.0 | -0.02% | 259.5 | +0.0 | +0.00% |
| xnor_b_low | 0.5 | hdll | plain | tt_025C_1v80 | 116.8 | +0.0 | +0.01% | 299.5 | +0.0 | +0.01% |
| xnor_b_low | 0.5 | hd | grounded | tt_025C_1v80 | 135.9 | +0.0 | +0.02% | 288.9 | -0.0 | -0.02% |
| xnor_b_low | 0.5 | hdll | grounded | tt_025C_1v80 | 141.7 | +0.0 | +0.03% | 329.7 | -0.0 | -0.01% |
| xnor_b_low | 0.5 | hd | reduced | tt_025C_1v80 | 137.6 | +0.0 | +0.03% | 291.0 | +0.0 | +0.00% |
| xnor_b_low | 0.5 | hdll | reduced | tt_025C_1v80 | 143.3 | -0.0 | -0.02% | 331.4 | -0.0 | -0.00% |
| xnor_b_low | 0.05 | hd | coupled | tt_025C_1v80 | 55.7 | +0.0 | +0.06% | 105.5 | +0.0 | +0.04% |
| xnor_b_low | 0.05 | hdll | coupled | tt_025C_1v80 | 58.2 | +0.0 | +0.05% | 121.9 | +0.0 | +0.02% |
| xnor_b_low | 0.05 | hd | plain | tt_025C_1v80 | 46.4 | +0.0 | +0.03% | 86.3 | -0.0 | -0.04% |
| xnor_b_low | 0.05 | hdll | plain | tt_025C_1v80 | 48.4 | -0.0 | -0.04% | 99.5 | -0.0 | -0.02% |
| xnor_b_low | 0.05 | hd | grounded | tt_025C_1v80 | 55.0 | -0.0 | -0.04% | 104.0 | +0.0 | +0.03% |
| xnor_b_low | 0.05 | hdll | grounded | tt_025C_1v80 | 57.5 | -0.0 | -0.05% | 120.4 | -0.0 | -0.03% |
| xnor_b_low | 0.05 | hd | reduced | tt_025C_1v80 | 55.7 | +0.0 | +0.05% | 105.6 | -0.0 | -0.04% |
| xnor_b_low | 0.05 | hdll | reduced | tt_025C_1v80 | 58.2 | +0.0 | +0.05% | 121.9 | +0.0 | +0.03% |

## Yosys mapping

Made by make mapping-full on commit 3e02a98.

| Library | Cells used | Proof | Worst arrival (ns) | Endpoint | Result |
|---|---|---|---|---|---|
| build/full/lib/hd/coupled/sky130_fd_sc_hd__tt_025C_1v80.lib | sky130_fd_sc_hd__inv_1 x5, sky130_fd_sc_hd__nand2_1 x8, sky130_fd_sc_hd__xnor2_1 x7 | SAT proof: 3 used cells equal to the kit, outputs equal, majority, parity equal to the design | 0.3654 | equal | PASS |
| build/full/lib/hdll/coupled/sky130_fd_sc_hdll__tt_025C_1v80.lib | sky130_fd_sc_hdll__inv_1 x5, sky130_fd_sc_hdll__nand2_1 x8, sky130_fd_sc_hdll__xnor2_1 x7 | SAT proof: 3 used cells equal to the kit, outputs equal, majority, parity equal to the design | 0.4152 | equal | PASS |
| build/full/lib/hd/plain/sky130_fd_sc_hd__tt_025C_1v80.lib | sky130_fd_sc_hd__inv_1 x5, sky130_fd_sc_hd__nand2_1 x8, sky130_fd_sc_hd__xnor2_1 x7 | SAT proof: 3 used cells equal to the kit, outputs equal, majority, parity equal to the design | 0.3074 | equal | PASS |
| build/full/lib/hdll/plain/sky130_fd_sc_hdll__tt_025C_1v80.lib | sky130_fd_sc_hdll__inv_1 x5, sky130_fd_sc_hdll__nand2_1 x8, sky130_fd_sc_hdll__xnor2_1 x7 | SAT proof: 3 used cells equal to the kit, outputs equal, majority, parity equal to the design | 0.3487 | equal | PASS |
| build/full/lib/hd/grounded/sky130_fd_sc_hd__tt_025C_1v80.lib | sky130_fd_sc_hd__inv_1 x5, sky130_fd_sc_hd__nand2_1 x8, sky130_fd_sc_hd__xnor2_1 x7 | SAT proof: 3 used cells equal to the kit, outputs equal, majority, parity equal to the design | 0.3642 | equal | PASS |
| build/full/lib/hdll/grounded/sky130_fd_sc_hdll__tt_025C_1v80.lib | sky130_fd_sc_hdll__inv_1 x5, sky130_fd_sc_hdll__nand2_1 x8, sky130_fd_sc_hdll__xnor2_1 x7 | SAT proof: 3 used cells equal to the kit, outputs equal, majority, parity equal to the design | 0.4135 | equal | PASS |
| build/full/lib/hd/reduced/sky130_fd_sc_hd__tt_025C_1v80.lib | sky130_fd_sc_hd__inv_1 x5, sky130_fd_sc_hd__nand2_1 x8, sky130_fd_sc_hd__xnor2_1 x7 | SAT proof: 3 used cells equal to the kit, outputs equal, majority, parity equal to the design | 0.3654 | equal | PASS |
| build/full/lib/hdll/reduced/sky130_fd_sc_hdll__tt_025C_1v80.lib | sky130_fd_sc_hdll__inv_1 x5, sky130_fd_sc_hdll__nand2_1 x8, sky130_fd_sc_hdll__xnor2_1 x7 | SAT proof: 3 used cells equal to the kit, outputs equal, majority, parity equal to the design | 0.4152 | equal | PASS |
| build/full/lib/hd/plain/sky130_fd_sc_hd__ss_n40C_1v44.lib | sky130_fd_sc_hd__inv_1 x5, sky130_fd_sc_hd__nand2_1 x8, sky130_fd_sc_hd__xnor2_1 x7 | SAT proof: 3 used cells equal to the kit, outputs equal, majority, parity equal to the design | 0.8397 | equal | PASS |
| build/full/lib/hdll/plain/sky130_fd_sc_hdll__ss_n40C_1v44.lib | sky130_fd_sc_hdll__inv_1 x5, sky130_fd_sc_hdll__nand2_1 x8, sky130_fd_sc_hdll__xnor2_1 x7 | SAT proof: 3 used cells equal to the kit, outputs equal, majority, parity equal to the design | 0.9878 | equal | PASS |
| build/full/lib/hd/plain/sky130_fd_sc_hd__ff_100C_1v95.lib | sky130_fd_sc_hd__inv_1 x5, sky130_fd_sc_hd__nand2_1 x8, sky130_fd_sc_hd__xnor2_1 x7 | SAT proof: 3 used cells equal to the kit, outputs equal, majority, parity equal to the design | 0.2407 | equal | PASS |
| build/full/lib/hdll/plain/sky130_fd_sc_hdll__ff_100C_1v95.lib | sky130_fd_sc_hdll__inv_1 x5, sky130_fd_sc_hdll__nand2_1 x8, sky130_fd_sc_hdll__xnor2_1 x7 | SAT proof: 3 used cells equal to the kit, outputs equal, majority, parity equal to the design | 0.2626 | equal | PASS |
