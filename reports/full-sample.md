# Full sample at every corner and policy

The full sample holds the xnor2_1, inv_1 and nand2_1 twins at tt_025C_1v80, ss_n40C_1v44 and ff_100C_1v95 in the coupled, plain, grounded and reduced policies. The runs below were made on 2026-12-22 in one build on commit 6fa5115: `make -j 4 full`, which characterised all 72 cells and drew 100 Monte Carlo samples for every cell at tt in all four policies, then `make signoff-full`, `make timed-paths-full`, `make mapping-full`, `make check-shift-full`, `make corner-medians-full` and `make direct-mc-full`. Every nominal cell library of the CI sample at tt came out byte for byte equal to its committed sample, and so did the xnor2_1 LVF cells of the coupled policy in a CI run on a clean clone of the same commit. CI covers the same cells at tt in every policy and at ss and ff in the plain policy, which is the only policy written there.

## Sigma at tt

`make full` drew 100 Monte Carlo samples on the tt_mm section (seeds 1000 to 1099) for every cell of the full sample in all four policies at tt_025C_1v80, and the written tt libraries of the full sample carry early and late `ocv_sigma_*` tables for every delay and transition table. Each sigma is measured from the nominal table value at the quantiles of the three-parameter lognormal with the sample's mean, deviation and skewness. `make signoff-full` read every library with the verdicts below, and its arcs check notes that it does not simulate the sigma groups.

`make direct-mc-full` held all 1,120 entries of `flow/direct_mc_full.toml` (the corners and the centre of every sigma table of the three cells in both libraries and four policies) within 1 ps of its own Monte Carlo run, measured from the written nominal, and held its own nominal within 5% or 2 ps of the written one. The worst sigma error was -0.62 ps, on the rise transition sigma of the hdll xnor2_1 grounded B to Y arc with A low at 1.5 ns and 46.0 fF, and the worst nominal error was +0.61 ps against a bound of 11.1 ps (hdll xnor2_1 coupled, A to Y with B low, rise transition at 1.5 ns and 0.5 fF). The largest direct sigma was 68.1 ps, so a sigma that collapsed or took the other side's value would miss by far more than 1 ps.

`make check-shift-full` compared the sigma of every arc between policies (`make report-full`, `reports/policy-shifts-full.md`). The medians of the delay sigma shifts per arc and table were:

| Pair | Delay sigma shift, median per table | Largest shift at any point |
|---|---|---|
| grounded against coupled | -0.14 ps to +0.02 ps (-1.3% to +0.1%) | 0.27 ps |
| reduced against coupled | 0.00 ps (within 0.04%) | 0.11 ps |
| coupled against plain | +0.07 ps to +0.87 ps (+0.3% to +11.1%) | 2.60 ps |

Its sigma point, the early cell_rise sigma of the hdll xnor2_1 B to Y arc with A high at 1.5 ns and 46.0 fF, gave +2.60 ps in the report and +2.60 ps in the direct run (52.30 ps against 49.70 ps), each policy's sigma measured from its written nominal. `make timed-paths-full` gave the five-stage path a sigma of 11.74 ps rising and 13.65 ps falling on hd coupled, 10.72 ps and 12.35 ps on hd plain, and 12.25 ps and 14.74 ps on hdll coupled, where every stage carries LVF. The third review's Monte Carlo of the whole path (commit b5b2583) gave 11.22 ps and 13.44 ps on hd coupled and 11.61 ps and 14.47 ps on hdll coupled, so OpenSTA's POCV figure lies 2% to 6% above it (`project:check:path-sigma`).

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

Made by make -j 4 full and the full checks on commit 6fa5115 on 2026-12-22 01:17 UTC, with `scripts/corner_medians.py --pending signoff/pending --config-dir build/signoff-config --every-row --markdown build/report/corner-medians-full.md --run 'make -j 4 full and the full checks on commit 6fa5115' build/signoff/hd-coupled-full-corners build/signoff/hd-plain-full-corners build/signoff/hd-grounded-full-corners build/signoff/hd-reduced-full-corners build/signoff/hdll-coupled-full-corners build/signoff/hdll-plain-full-corners build/signoff/hdll-grounded-full-corners build/signoff/hdll-reduced-full-corners`.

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

Run: make -j 4 full and the full checks on commit 6fa5115

Command: `scripts/timed_path.py --jobs 2 --cells cells.toml --netlist 'build/netlists/{lib}/{policy}/{cell}.spice' --path flow/timed_path.toml --path flow/one_stage_path.toml --run-root build/timed-paths-full --csv build/report/timed-paths-full.csv --markdown build/report/timed-paths-full.md --run 'make -j 4 full and the full checks on commit 6fa5115' build/full/lib/hd/coupled/sky130_fd_sc_hd__tt_025C_1v80.lib build/full/lib/hdll/coupled/sky130_fd_sc_hdll__tt_025C_1v80.lib build/full/lib/hd/plain/sky130_fd_sc_hd__tt_025C_1v80.lib build/full/lib/hdll/plain/sky130_fd_sc_hdll__tt_025C_1v80.lib build/full/lib/hd/grounded/sky130_fd_sc_hd__tt_025C_1v80.lib build/full/lib/hdll/grounded/sky130_fd_sc_hdll__tt_025C_1v80.lib build/full/lib/hd/reduced/sky130_fd_sc_hd__tt_025C_1v80.lib build/full/lib/hdll/reduced/sky130_fd_sc_hdll__tt_025C_1v80.lib build/full/lib/hd/plain/sky130_fd_sc_hd__ss_n40C_1v44.lib build/full/lib/hdll/plain/sky130_fd_sc_hdll__ss_n40C_1v44.lib build/full/lib/hd/plain/sky130_fd_sc_hd__ff_100C_1v95.lib build/full/lib/hdll/plain/sky130_fd_sc_hdll__ff_100C_1v95.lib`

Date: 2026-12-22 01:16 UTC

Paths:

- `timed_path`: 5 stages (xnor2_1 A, inv_1 A, nand2_1 A, xnor2_1 A, nand2_1 B), a wire of 150 ohm and 6 fF on every stage output, 10 fF on the output port, input slew 0.1 ns.
- `one_stage`: 1 stage (inv_1 A), no wire, no load on the output port, whose net also drives 2 branches off the path (inv_1 into inv_1, nand2_1 into inv_1), input slews 0.5 and 0.05 ns.

Each row compares OpenSTA's arrival at the path's output with one ngspice run of the whole path, for a rising and a falling input edge, first with the delays that OpenSTA computes from the Liberty and again after OpenSTA reads back the SDF that it wrote (the SDF columns). An error is OpenSTA minus ngspice in percent of ngspice, and a row passes when all four errors are within 10%. The read-back must also annotate every cell arc and every wire of the path, because an arc that the SDF leaves out keeps its Liberty delay and would pass unseen.

Where the library carries LVF tables, a second OpenSTA run in POCV mode gives the late sigma of each path (the sigma columns). The sigma is not judged against ngspice. Each stage's sigma and the path sigma must agree with a hand calculation from the library's own tables within 1%, or the row fails. OpenSTA counts a stage whose arc has no sigma table (ocv_sigma or ocv_std_dev) for its edge as zero, so a path sigma is given only where every stage has one. Elsewhere the sigma column shows partial LVF, the verdict names the stages without tables, and the sigma of every stage is still checked. A library without LVF tables shows no LVF.

| Path | Input slew, ns | Library | Policy | Corner | OpenSTA rise, ps | Sigma rise, ps | ngspice rise, ps | Error rise | OpenSTA fall, ps | Sigma fall, ps | ngspice fall, ps | Error fall | SDF rise, ps | SDF error rise | SDF fall, ps | SDF error fall | Verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| timed_path | 0.1 | hd | coupled | tt_025C_1v80 | 718.5 | 11.74 | 720.7 | -0.31% | 809.9 | 13.65 | 847.8 | -4.47% | 718.5 | -0.31% | 809.8 | -4.49% | pass |
| timed_path | 0.1 | hdll | coupled | tt_025C_1v80 | 787.7 | 12.25 | 787.8 | -0.02% | 891.8 | 14.74 | 931.4 | -4.25% | 787.7 | -0.02% | 891.8 | -4.25% | pass |
| timed_path | 0.1 | hd | plain | tt_025C_1v80 | 639.9 | 10.72 | 635.0 | +0.77% | 729.4 | 12.35 | 762.7 | -4.36% | 639.9 | +0.77% | 729.3 | -4.38% | pass |
| timed_path | 0.1 | hdll | plain | tt_025C_1v80 | 699.1 | 11.11 | 692.0 | +1.02% | 801.9 | 13.30 | 837.5 | -4.25% | 699.2 | +1.03% | 801.9 | -4.25% | pass |
| timed_path | 0.1 | hd | grounded | tt_025C_1v80 | 714.9 | 11.74 | 715.7 | -0.12% | 807.8 | 13.66 | 844.6 | -4.35% | 714.8 | -0.13% | 807.7 | -4.36% | pass |
| timed_path | 0.1 | hdll | grounded | tt_025C_1v80 | 783.5 | 12.24 | 782.2 | +0.17% | 889.3 | 14.75 | 927.6 | -4.13% | 783.5 | +0.17% | 889.4 | -4.11% | pass |
| timed_path | 0.1 | hd | reduced | tt_025C_1v80 | 718.6 | 11.74 | 720.7 | -0.29% | 809.9 | 13.65 | 847.8 | -4.47% | 718.6 | -0.29% | 809.8 | -4.49% | pass |
| timed_path | 0.1 | hdll | reduced | tt_025C_1v80 | 787.7 | 12.25 | 787.8 | -0.02% | 891.9 | 14.73 | 931.4 | -4.24% | 787.7 | -0.02% | 891.8 | -4.25% | pass |
| timed_path | 0.1 | hd | plain | ss_n40C_1v44 | 1736.3 | no LVF | 1653.7 | +4.99% | 1933.0 | no LVF | 2021.2 | -4.37% | 1736.3 | +4.99% | 1933.1 | -4.36% | pass |
| timed_path | 0.1 | hdll | plain | ss_n40C_1v44 | 1989.1 | no LVF | 1883.5 | +5.61% | 2203.2 | no LVF | 2288.8 | -3.74% | 1989.0 | +5.60% | 2203.1 | -3.74% | pass |
| timed_path | 0.1 | hd | plain | ff_100C_1v95 | 512.5 | no LVF | 513.6 | -0.22% | 567.7 | no LVF | 586.8 | -3.26% | 512.4 | -0.24% | 567.8 | -3.24% | pass |
| timed_path | 0.1 | hdll | plain | ff_100C_1v95 | 522.5 | no LVF | 524.4 | -0.36% | 612.9 | no LVF | 636.7 | -3.74% | 522.3 | -0.39% | 612.8 | -3.76% | pass |
| one_stage | 0.5 | hd | coupled | tt_025C_1v80 | 89.4 | 15.66 | 90.5 | -1.23% | 232.2 | 5.12 | 234.7 | -1.08% | 89.4 | -1.23% | 232.2 | -1.08% | pass |
| one_stage | 0.5 | hdll | coupled | tt_025C_1v80 | 92.5 | 15.80 | 94.1 | -1.73% | 271.8 | 4.91 | 274.2 | -0.87% | 92.5 | -1.73% | 271.8 | -0.87% | pass |
| one_stage | 0.5 | hd | plain | tt_025C_1v80 | 73.8 | 15.44 | 74.7 | -1.20% | 214.9 | 5.09 | 216.4 | -0.70% | 73.8 | -1.20% | 214.9 | -0.70% | pass |
| one_stage | 0.5 | hdll | plain | tt_025C_1v80 | 76.2 | 15.70 | 77.3 | -1.47% | 252.1 | 4.79 | 254.6 | -0.97% | 76.2 | -1.47% | 252.1 | -0.97% | pass |
| one_stage | 0.5 | hd | grounded | tt_025C_1v80 | 89.2 | 15.66 | 90.3 | -1.26% | 232.0 | 5.07 | 234.4 | -1.02% | 89.2 | -1.26% | 232.0 | -1.02% | pass |
| one_stage | 0.5 | hdll | grounded | tt_025C_1v80 | 92.4 | 15.79 | 94.0 | -1.68% | 271.7 | 4.91 | 273.9 | -0.80% | 92.4 | -1.68% | 271.7 | -0.80% | pass |
| one_stage | 0.5 | hd | reduced | tt_025C_1v80 | 89.4 | 15.66 | 90.5 | -1.23% | 232.2 | 5.12 | 234.7 | -1.08% | 89.4 | -1.23% | 232.2 | -1.08% | pass |
| one_stage | 0.5 | hdll | reduced | tt_025C_1v80 | 92.5 | 15.80 | 94.1 | -1.73% | 271.8 | 4.91 | 274.2 | -0.87% | 92.5 | -1.73% | 271.8 | -0.87% | pass |
| one_stage | 0.5 | hd | plain | ss_n40C_1v44 | 208.3 | no LVF | 209.5 | -0.58% | 432.0 | no LVF | 433.0 | -0.24% | 208.3 | -0.58% | 432.0 | -0.24% | pass |
| one_stage | 0.5 | hdll | plain | ss_n40C_1v44 | 211.6 | no LVF | 212.8 | -0.58% | 462.2 | no LVF | 463.3 | -0.25% | 211.6 | -0.58% | 462.2 | -0.25% | pass |
| one_stage | 0.5 | hd | plain | ff_100C_1v95 | 38.1 | no LVF | 39.7 | -4.05% | 139.9 | no LVF | 141.5 | -1.12% | 38.1 | -4.05% | 139.9 | -1.12% | pass |
| one_stage | 0.5 | hdll | plain | ff_100C_1v95 | 31.4 | no LVF | 33.0 | -4.97% | 181.9 | no LVF | 183.6 | -0.94% | 31.4 | -4.97% | 181.9 | -0.94% | pass |
| one_stage | 0.05 | hd | coupled | tt_025C_1v80 | 40.4 | 2.25 | 40.0 | +0.97% | 73.5 | 1.30 | 72.2 | +1.86% | 40.4 | +0.97% | 73.5 | +1.86% | pass |
| one_stage | 0.05 | hdll | coupled | tt_025C_1v80 | 41.7 | 2.32 | 41.4 | +0.79% | 84.4 | 1.51 | 83.0 | +1.69% | 41.7 | +0.79% | 84.4 | +1.69% | pass |
| one_stage | 0.05 | hd | plain | tt_025C_1v80 | 35.4 | 2.11 | 35.2 | +0.54% | 64.9 | 1.14 | 63.4 | +2.37% | 35.4 | +0.54% | 64.9 | +2.37% | pass |
| one_stage | 0.05 | hdll | plain | tt_025C_1v80 | 36.5 | 2.14 | 36.4 | +0.38% | 74.3 | 1.30 | 72.6 | +2.33% | 36.5 | +0.38% | 74.3 | +2.33% | pass |
| one_stage | 0.05 | hd | grounded | tt_025C_1v80 | 40.2 | 2.25 | 39.8 | +0.92% | 73.2 | 1.29 | 71.9 | +1.74% | 40.2 | +0.92% | 73.2 | +1.74% | pass |
| one_stage | 0.05 | hdll | grounded | tt_025C_1v80 | 41.5 | 2.30 | 41.2 | +0.67% | 84.2 | 1.50 | 82.8 | +1.66% | 41.5 | +0.67% | 84.2 | +1.66% | pass |
| one_stage | 0.05 | hd | reduced | tt_025C_1v80 | 40.4 | 2.25 | 40.0 | +0.97% | 73.5 | 1.30 | 72.2 | +1.86% | 40.4 | +0.97% | 73.5 | +1.86% | pass |
| one_stage | 0.05 | hdll | reduced | tt_025C_1v80 | 41.7 | 2.32 | 41.4 | +0.79% | 84.5 | 1.51 | 83.0 | +1.81% | 41.7 | +0.79% | 84.5 | +1.81% | pass |
| one_stage | 0.05 | hd | plain | ss_n40C_1v44 | 50.2 | no LVF | 49.7 | +0.96% | 141.5 | no LVF | 141.2 | +0.18% | 50.2 | +0.96% | 141.5 | +0.18% | pass |
| one_stage | 0.05 | hdll | plain | ss_n40C_1v44 | 51.4 | no LVF | 50.9 | +1.01% | 169.6 | no LVF | 169.8 | -0.15% | 51.4 | +1.01% | 169.6 | -0.15% | pass |
| one_stage | 0.05 | hd | plain | ff_100C_1v95 | 30.1 | no LVF | 29.7 | +1.25% | 55.3 | no LVF | 53.3 | +3.73% | 30.1 | +1.25% | 55.3 | +3.73% | pass |
| one_stage | 0.05 | hdll | plain | ff_100C_1v95 | 30.7 | no LVF | 30.7 | +0.16% | 60.2 | no LVF | 57.7 | +4.25% | 30.7 | +0.16% | 60.2 | +4.25% | pass |

Worst error: +5.61%

### Loads of the POCV run

The POCV run uses lumped loads (`set_delay_calculator lumped_cap`) in place of the SPEF wires and the default delay calculator of the judged arrivals, so each path sigma above belongs to other stage loads than the arrival beside it. The table gives the POCV mean arrival (at quantile 0) and its difference from the judged OpenSTA arrival, in ps and in percent of the judged arrival.

| Path | Input slew, ns | Library | Policy | Corner | POCV mean rise, ps | Difference rise, ps | Difference rise | POCV mean fall, ps | Difference fall, ps | Difference fall |
|---|---|---|---|---|---|---|---|---|---|---|
| timed_path | 0.1 | hd | coupled | tt_025C_1v80 | 720.7 | +2.2 | +0.31% | 812.5 | +2.6 | +0.33% |
| timed_path | 0.1 | hdll | coupled | tt_025C_1v80 | 790.9 | +3.2 | +0.41% | 894.8 | +3.0 | +0.34% |
| timed_path | 0.1 | hd | plain | tt_025C_1v80 | 641.3 | +1.4 | +0.22% | 731.2 | +1.8 | +0.25% |
| timed_path | 0.1 | hdll | plain | tt_025C_1v80 | 701.2 | +2.1 | +0.31% | 803.9 | +2.0 | +0.25% |
| timed_path | 0.1 | hd | grounded | tt_025C_1v80 | 717.1 | +2.2 | +0.31% | 810.5 | +2.7 | +0.33% |
| timed_path | 0.1 | hdll | grounded | tt_025C_1v80 | 786.8 | +3.3 | +0.42% | 892.4 | +3.1 | +0.35% |
| timed_path | 0.1 | hd | reduced | tt_025C_1v80 | 720.8 | +2.2 | +0.31% | 812.6 | +2.7 | +0.33% |
| timed_path | 0.1 | hdll | reduced | tt_025C_1v80 | 790.9 | +3.2 | +0.41% | 894.9 | +3.0 | +0.34% |
| one_stage | 0.5 | hd | coupled | tt_025C_1v80 | 89.4 | -0.0 | -0.04% | 232.2 | -0.0 | -0.01% |
| one_stage | 0.5 | hdll | coupled | tt_025C_1v80 | 92.5 | +0.0 | +0.03% | 271.8 | -0.0 | -0.00% |
| one_stage | 0.5 | hd | plain | tt_025C_1v80 | 73.8 | +0.0 | +0.01% | 214.9 | -0.0 | -0.01% |
| one_stage | 0.5 | hdll | plain | tt_025C_1v80 | 76.2 | -0.0 | -0.02% | 252.1 | +0.0 | +0.02% |
| one_stage | 0.5 | hd | grounded | tt_025C_1v80 | 89.2 | -0.0 | -0.03% | 232.0 | +0.0 | +0.01% |
| one_stage | 0.5 | hdll | grounded | tt_025C_1v80 | 92.4 | +0.0 | +0.05% | 271.7 | +0.0 | +0.00% |
| one_stage | 0.5 | hd | reduced | tt_025C_1v80 | 89.4 | -0.0 | -0.03% | 232.2 | -0.0 | -0.01% |
| one_stage | 0.5 | hdll | reduced | tt_025C_1v80 | 92.5 | +0.0 | +0.05% | 271.8 | +0.0 | +0.00% |
| one_stage | 0.05 | hd | coupled | tt_025C_1v80 | 40.4 | +0.0 | +0.10% | 73.5 | +0.0 | +0.02% |
| one_stage | 0.05 | hdll | coupled | tt_025C_1v80 | 41.7 | +0.0 | +0.01% | 84.4 | +0.0 | +0.05% |
| one_stage | 0.05 | hd | plain | tt_025C_1v80 | 35.4 | +0.0 | +0.06% | 64.9 | +0.0 | +0.07% |
| one_stage | 0.05 | hdll | plain | tt_025C_1v80 | 36.5 | +0.0 | +0.01% | 74.3 | +0.0 | +0.07% |
| one_stage | 0.05 | hd | grounded | tt_025C_1v80 | 40.2 | +0.0 | +0.02% | 73.2 | -0.0 | -0.04% |
| one_stage | 0.05 | hdll | grounded | tt_025C_1v80 | 41.5 | +0.0 | +0.03% | 84.2 | -0.0 | -0.05% |
| one_stage | 0.05 | hd | reduced | tt_025C_1v80 | 40.4 | +0.0 | +0.11% | 73.5 | -0.0 | -0.03% |
| one_stage | 0.05 | hdll | reduced | tt_025C_1v80 | 41.7 | +0.0 | +0.01% | 84.5 | -0.0 | -0.06% |

## Yosys mapping

Made by make mapping-full on commit 6fa5115.

| Library | Cells used | Proof | Worst arrival (ns) | Endpoint | Result |
|---|---|---|---|---|---|
| build/full/lib/hd/coupled/sky130_fd_sc_hd__tt_025C_1v80.lib | sky130_fd_sc_hd__inv_1 x5, sky130_fd_sc_hd__nand2_1 x8, sky130_fd_sc_hd__xnor2_1 x7 | SAT proof: 3 used cells equal to the kit, outputs equal, majority, parity equal to the design | 0.3664 | parity | PASS |
| build/full/lib/hdll/coupled/sky130_fd_sc_hdll__tt_025C_1v80.lib | sky130_fd_sc_hdll__inv_1 x5, sky130_fd_sc_hdll__nand2_1 x8, sky130_fd_sc_hdll__xnor2_1 x7 | SAT proof: 3 used cells equal to the kit, outputs equal, majority, parity equal to the design | 0.4136 | parity | PASS |
| build/full/lib/hd/plain/sky130_fd_sc_hd__tt_025C_1v80.lib | sky130_fd_sc_hd__inv_1 x5, sky130_fd_sc_hd__nand2_1 x8, sky130_fd_sc_hd__xnor2_1 x7 | SAT proof: 3 used cells equal to the kit, outputs equal, majority, parity equal to the design | 0.3025 | equal | PASS |
| build/full/lib/hdll/plain/sky130_fd_sc_hdll__tt_025C_1v80.lib | sky130_fd_sc_hdll__inv_1 x5, sky130_fd_sc_hdll__nand2_1 x8, sky130_fd_sc_hdll__xnor2_1 x7 | SAT proof: 3 used cells equal to the kit, outputs equal, majority, parity equal to the design | 0.3432 | equal | PASS |
| build/full/lib/hd/grounded/sky130_fd_sc_hd__tt_025C_1v80.lib | sky130_fd_sc_hd__inv_1 x5, sky130_fd_sc_hd__nand2_1 x8, sky130_fd_sc_hd__xnor2_1 x7 | SAT proof: 3 used cells equal to the kit, outputs equal, majority, parity equal to the design | 0.3589 | equal | PASS |
| build/full/lib/hdll/grounded/sky130_fd_sc_hdll__tt_025C_1v80.lib | sky130_fd_sc_hdll__inv_1 x5, sky130_fd_sc_hdll__nand2_1 x8, sky130_fd_sc_hdll__xnor2_1 x7 | SAT proof: 3 used cells equal to the kit, outputs equal, majority, parity equal to the design | 0.4078 | equal | PASS |
| build/full/lib/hd/reduced/sky130_fd_sc_hd__tt_025C_1v80.lib | sky130_fd_sc_hd__inv_1 x5, sky130_fd_sc_hd__nand2_1 x8, sky130_fd_sc_hd__xnor2_1 x7 | SAT proof: 3 used cells equal to the kit, outputs equal, majority, parity equal to the design | 0.3663 | parity | PASS |
| build/full/lib/hdll/reduced/sky130_fd_sc_hdll__tt_025C_1v80.lib | sky130_fd_sc_hdll__inv_1 x5, sky130_fd_sc_hdll__nand2_1 x8, sky130_fd_sc_hdll__xnor2_1 x7 | SAT proof: 3 used cells equal to the kit, outputs equal, majority, parity equal to the design | 0.4136 | parity | PASS |
| build/full/lib/hd/plain/sky130_fd_sc_hd__ss_n40C_1v44.lib | sky130_fd_sc_hd__inv_1 x5, sky130_fd_sc_hd__nand2_1 x8, sky130_fd_sc_hd__xnor2_1 x7 | SAT proof: 3 used cells equal to the kit, outputs equal, majority, parity equal to the design | 0.8247 | equal | PASS |
| build/full/lib/hdll/plain/sky130_fd_sc_hdll__ss_n40C_1v44.lib | sky130_fd_sc_hdll__inv_1 x5, sky130_fd_sc_hdll__nand2_1 x8, sky130_fd_sc_hdll__xnor2_1 x7 | SAT proof: 3 used cells equal to the kit, outputs equal, majority, parity equal to the design | 0.9723 | equal | PASS |
| build/full/lib/hd/plain/sky130_fd_sc_hd__ff_100C_1v95.lib | sky130_fd_sc_hd__inv_1 x5, sky130_fd_sc_hd__nand2_1 x8, sky130_fd_sc_hd__xnor2_1 x7 | SAT proof: 3 used cells equal to the kit, outputs equal, majority, parity equal to the design | 0.2379 | equal | PASS |
| build/full/lib/hdll/plain/sky130_fd_sc_hdll__ff_100C_1v95.lib | sky130_fd_sc_hdll__inv_1 x5, sky130_fd_sc_hdll__nand2_1 x8, sky130_fd_sc_hdll__xnor2_1 x7 | SAT proof: 3 used cells equal to the kit, outputs equal, majority, parity equal to the design | 0.2588 | equal | PASS |
