# Full sample at every corner and policy

The full sample holds the xnor2_1, inv_1 and nand2_1 twins at tt_025C_1v80, ss_n40C_1v44 and ff_100C_1v95 in the coupled, plain, grounded and reduced policies. The runs below were made on 2026-12-21 in one build: `make -j 4 full` on commit 9af4920, which extracted every cell again, characterised all 72 cells and drew 100 Monte Carlo samples for every cell at tt in all four policies with the lognormal estimator, then `make signoff-full`, `make direct-mc-full` and `make timed-paths-full` on the same commit, and `make corner-medians-full`, `make mapping-full` and `make check-shift-full` on commit bda25a0, which adds only documents, the LVF samples, a test and the grid header's commit. Every nominal cell library of the CI sample at tt came out byte for byte equal to its committed sample, and the xnor2_1 LVF cells of the coupled policy equal those of a CI run on a clean clone of commit 9af4920. CI covers the same cells at tt in every policy and at ss and ff in the plain policy, which is the only policy written there.

## Sigma at tt

`make full` on commit 9af4920 drew 100 Monte Carlo samples on the tt_mm section (seeds 1000 to 1099) for every cell of the full sample in all four policies at tt_025C_1v80, and the written tt libraries of the full sample carry early and late `ocv_sigma_*` tables for every delay and transition table. Each sigma is measured from the nominal table value at the quantiles of the three-parameter lognormal with the sample's mean, deviation and skewness. Against the Cornish-Fisher figures of commit 28027d9, the sigmas of `reports/sigma-xnor2_1.md` moved by 0.71 ps at most (the hd B to Y arc with A low, early cell_rise at 1.5 ns and 69.6 fF, from 23.44 ps to 24.15 ps). `make signoff-full` read every library with the verdicts below, and its arcs check notes that it does not simulate the sigma groups.

`make direct-mc-full` on commit 9af4920 held all 1,120 entries of `flow/direct_mc_full.toml` (the corners and the centre of every sigma table of the three cells in both libraries and four policies) within 1 ps of its own Monte Carlo run, measured from the written nominal, and held its own nominal within 5% or 2 ps of the written one. The worst sigma error was -0.62 ps, on the rise transition sigma of the hdll xnor2_1 grounded B to Y arc with A low at 1.5 ns and 46.0 fF, and the worst nominal error was +0.61 ps against a bound of 11.1 ps (hdll xnor2_1 coupled, A to Y with B low, rise transition at 1.5 ns and 0.5 fF). The largest direct sigma was 68.1 ps, so a sigma that collapsed or took the other side's value would miss by far more than 1 ps.

`make check-shift-full` on commit bda25a0 compared the sigma of every arc between policies (`make report-full`, `reports/policy-shifts-full.md`). The medians of the delay sigma shifts per arc and table were:

| Pair | Delay sigma shift, median per table | Largest shift at any point |
|---|---|---|
| grounded against coupled | -0.14 ps to +0.02 ps (-1.3% to +0.1%) | 0.27 ps |
| reduced against coupled | 0.00 ps (within 0.04%) | 0.11 ps |
| coupled against plain | +0.07 ps to +0.87 ps (+0.3% to +11.1%) | 2.60 ps |

Its sigma point, the early cell_rise sigma of the hdll xnor2_1 B to Y arc with A high at 1.5 ns and 46.0 fF, gave +2.60 ps in the report and +2.60 ps in the direct run (52.30 ps against 49.70 ps), each policy's sigma measured from its written nominal. `make timed-paths-full` on commit 9af4920 gave a path sigma of 11.90 ps rising and 13.87 ps falling on hd coupled, 10.81 ps and 12.50 ps on hd plain, and 12.38 ps and 14.93 ps on hdll coupled, where every stage carries LVF. The third review's Monte Carlo of the whole path (commit b5b2583) gave 11.22 ps and 13.44 ps on hd coupled and 11.61 ps and 14.47 ps on hdll coupled, so OpenSTA's POCV figure lies 3% to 7% above it (`project:check:path-sigma`).

## Signoff

| Run | Verdict |
|---|---|
| hd-coupled-full | SIGNOFF OPEN hd-coupled-full (not signed off): 4 passed; open: liberty; not applicable: spec, rebuilt, goals, faults |
| hd-plain-full: | SIGNOFF PASS hd-plain-full: 5 passed; not applicable: spec, rebuilt, goals, faults |
| hd-grounded-full | SIGNOFF OPEN hd-grounded-full (not signed off): 4 passed; open: liberty; not applicable: spec, rebuilt, goals, faults |
| hd-reduced-full | SIGNOFF OPEN hd-reduced-full (not signed off): 4 passed; open: liberty; not applicable: spec, rebuilt, goals, faults |
| hdll-coupled-full | SIGNOFF OPEN hdll-coupled-full (not signed off): 4 passed; open: liberty; not applicable: spec, rebuilt, goals, faults |
| hdll-plain-full: | SIGNOFF PASS hdll-plain-full: 5 passed; not applicable: spec, rebuilt, goals, faults |
| hdll-grounded-full | SIGNOFF OPEN hdll-grounded-full (not signed off): 4 passed; open: liberty; not applicable: spec, rebuilt, goals, faults |
| hdll-reduced-full | SIGNOFF OPEN hdll-reduced-full (not signed off): 4 passed; open: liberty; not applicable: spec, rebuilt, goals, faults |

Every extracted run ends open on its liberty check alone: its ss and ff corners are left out and stand in `signoff/pending` as present rows. Its logic, arcs and reference checks pass on the tt library.

## Kit median of every cell and corner

Made by make corner-medians-full on commit bda25a0 on 2026-12-21 16:29 UTC, with `scripts/corner_medians.py --pending signoff/pending --config-dir build/signoff-config --every-row --markdown build/report/corner-medians-full.md --run 'make corner-medians-full on commit bda25a0' build/signoff/hd-coupled-full-corners build/signoff/hd-plain-full-corners build/signoff/hd-grounded-full-corners build/signoff/hd-reduced-full-corners build/signoff/hdll-coupled-full-corners build/signoff/hdll-plain-full-corners build/signoff/hdll-grounded-full-corners build/signoff/hdll-reduced-full-corners`.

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

Run: make timed-paths-full on commit 9af4920

Command: `scripts/timed_path.py --jobs 2 --cells cells.toml --netlist 'build/netlists/{lib}/{policy}/{cell}.spice' --run-root build/timed-paths-full --csv build/report/timed-paths-full.csv --markdown build/report/timed-paths-full.md --run 'make timed-paths-full on commit 9af4920' build/full/lib/hd/coupled/sky130_fd_sc_hd__tt_025C_1v80.lib build/full/lib/hdll/coupled/sky130_fd_sc_hdll__tt_025C_1v80.lib build/full/lib/hd/plain/sky130_fd_sc_hd__tt_025C_1v80.lib build/full/lib/hdll/plain/sky130_fd_sc_hdll__tt_025C_1v80.lib build/full/lib/hd/grounded/sky130_fd_sc_hd__tt_025C_1v80.lib build/full/lib/hdll/grounded/sky130_fd_sc_hdll__tt_025C_1v80.lib build/full/lib/hd/reduced/sky130_fd_sc_hd__tt_025C_1v80.lib build/full/lib/hdll/reduced/sky130_fd_sc_hdll__tt_025C_1v80.lib build/full/lib/hd/plain/sky130_fd_sc_hd__ss_n40C_1v44.lib build/full/lib/hdll/plain/sky130_fd_sc_hdll__ss_n40C_1v44.lib build/full/lib/hd/plain/sky130_fd_sc_hd__ff_100C_1v95.lib build/full/lib/hdll/plain/sky130_fd_sc_hdll__ff_100C_1v95.lib`

Date: 2026-12-21 16:28 UTC

Each row compares OpenSTA's arrival at the path's output with one ngspice run of the whole path, for a rising and a falling input edge, first with the delays that OpenSTA computes from the Liberty and again after OpenSTA reads back the SDF that it wrote (the SDF columns). An error is OpenSTA minus ngspice in percent of ngspice, and a row passes when all four errors are within 10%. The read-back must also annotate every cell arc and every wire of the path, because an arc that the SDF leaves out keeps its Liberty delay and would pass unseen.

Where the library carries LVF tables, a second OpenSTA run in POCV mode gives the late sigma of each path (the sigma columns). The sigma is not judged against ngspice. Each stage's sigma and the path sigma must agree with a hand calculation from the library's own tables within 1%, or the row fails. OpenSTA counts a stage whose arc has no sigma table (ocv_sigma or ocv_std_dev) for its edge as zero, so a path sigma is given only where every stage has one. Elsewhere the sigma column shows partial LVF, the verdict names the stages without tables, and the sigma of every stage is still checked. A library without LVF tables shows no LVF.

| Library | Policy | Corner | OpenSTA rise, ps | Sigma rise, ps | ngspice rise, ps | Error rise | OpenSTA fall, ps | Sigma fall, ps | ngspice fall, ps | Error fall | SDF rise, ps | SDF error rise | SDF fall, ps | SDF error fall | Verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| hd | coupled | tt_025C_1v80 | 729.8 | 11.90 | 720.7 | +1.26% | 825.1 | 13.87 | 847.8 | -2.68% | 729.6 | +1.23% | 824.9 | -2.70% | pass |
| hdll | coupled | tt_025C_1v80 | 799.0 | 12.38 | 787.8 | +1.42% | 908.4 | 14.93 | 931.4 | -2.47% | 798.9 | +1.40% | 908.4 | -2.47% | pass |
| hd | plain | tt_025C_1v80 | 647.7 | 10.81 | 635.0 | +2.00% | 740.8 | 12.50 | 762.7 | -2.87% | 647.6 | +1.98% | 740.8 | -2.87% | pass |
| hdll | plain | tt_025C_1v80 | 706.9 | 11.16 | 692.0 | +2.15% | 814.1 | 13.42 | 837.5 | -2.79% | 707.0 | +2.16% | 814.2 | -2.78% | pass |
| hd | grounded | tt_025C_1v80 | 723.9 | 11.86 | 715.7 | +1.14% | 820.1 | 13.82 | 844.6 | -2.90% | 723.8 | +1.13% | 820.0 | -2.91% | pass |
| hdll | grounded | tt_025C_1v80 | 792.5 | 12.32 | 782.2 | +1.32% | 902.6 | 14.88 | 927.6 | -2.69% | 792.3 | +1.30% | 902.5 | -2.70% | pass |
| hd | reduced | tt_025C_1v80 | 729.9 | 11.90 | 720.7 | +1.28% | 825.2 | 13.87 | 847.8 | -2.67% | 729.8 | +1.26% | 825.0 | -2.69% | pass |
| hdll | reduced | tt_025C_1v80 | 799.1 | 12.38 | 787.8 | +1.43% | 908.5 | 14.93 | 931.4 | -2.46% | 798.9 | +1.40% | 908.3 | -2.48% | pass |
| hd | plain | ss_n40C_1v44 | 1762.4 | no LVF | 1653.7 | +6.57% | 1966.4 | no LVF | 2021.2 | -2.71% | 1762.4 | +6.57% | 1966.4 | -2.71% | pass |
| hdll | plain | ss_n40C_1v44 | 2015.1 | no LVF | 1883.5 | +6.99% | 2237.9 | no LVF | 2288.8 | -2.22% | 2015.0 | +6.98% | 2237.8 | -2.23% | pass |
| hd | plain | ff_100C_1v95 | 516.8 | no LVF | 513.6 | +0.61% | 574.4 | no LVF | 586.8 | -2.11% | 516.8 | +0.61% | 574.5 | -2.10% | pass |
| hdll | plain | ff_100C_1v95 | 528.1 | no LVF | 524.4 | +0.71% | 621.0 | no LVF | 636.7 | -2.47% | 528.1 | +0.71% | 620.9 | -2.49% | pass |

Worst error: +6.99%

## Loads of the POCV run

The POCV run uses lumped loads (`set_delay_calculator lumped_cap`) in place of the SPEF wires and the default delay calculator of the judged arrivals, so each path sigma above belongs to other stage loads than the arrival beside it. The table gives the POCV mean arrival (at quantile 0) and its difference from the judged OpenSTA arrival, in ps and in percent of the judged arrival.

| Library | Policy | Corner | POCV mean rise, ps | Difference rise, ps | Difference rise | POCV mean fall, ps | Difference fall, ps | Difference fall |
|---|---|---|---|---|---|---|---|---|
| hd | coupled | tt_025C_1v80 | 731.8 | +2.0 | +0.28% | 827.7 | +2.6 | +0.32% |
| hdll | coupled | tt_025C_1v80 | 802.2 | +3.2 | +0.41% | 911.4 | +3.0 | +0.33% |
| hd | plain | tt_025C_1v80 | 648.9 | +1.2 | +0.18% | 742.5 | +1.7 | +0.23% |
| hdll | plain | tt_025C_1v80 | 709.0 | +2.1 | +0.30% | 816.0 | +1.9 | +0.23% |
| hd | grounded | tt_025C_1v80 | 726.0 | +2.1 | +0.29% | 822.7 | +2.6 | +0.32% |
| hdll | grounded | tt_025C_1v80 | 795.8 | +3.3 | +0.41% | 905.6 | +3.0 | +0.33% |
| hd | reduced | tt_025C_1v80 | 731.9 | +2.0 | +0.28% | 827.7 | +2.5 | +0.31% |
| hdll | reduced | tt_025C_1v80 | 802.3 | +3.2 | +0.40% | 911.4 | +2.9 | +0.32% |

## Yosys mapping

Made by make mapping-full on commit bda25a0.

| Library | Cells used | Proof | Worst arrival (ns) | Endpoint | Result |
|---|---|---|---|---|---|
| build/full/lib/hd/coupled/sky130_fd_sc_hd__tt_025C_1v80.lib | sky130_fd_sc_hd__inv_1 x5, sky130_fd_sc_hd__nand2_1 x8, sky130_fd_sc_hd__xnor2_1 x7 | SAT proof: 3 used cells equal to the kit, outputs equal, majority, parity equal to the design | 0.3734 | equal | PASS |
| build/full/lib/hdll/coupled/sky130_fd_sc_hdll__tt_025C_1v80.lib | sky130_fd_sc_hdll__inv_1 x5, sky130_fd_sc_hdll__nand2_1 x8, sky130_fd_sc_hdll__xnor2_1 x7 | SAT proof: 3 used cells equal to the kit, outputs equal, majority, parity equal to the design | 0.4236 | equal | PASS |
| build/full/lib/hd/plain/sky130_fd_sc_hd__tt_025C_1v80.lib | sky130_fd_sc_hd__inv_1 x5, sky130_fd_sc_hd__nand2_1 x8, sky130_fd_sc_hd__xnor2_1 x7 | SAT proof: 3 used cells equal to the kit, outputs equal, majority, parity equal to the design | 0.3135 | equal | PASS |
| build/full/lib/hdll/plain/sky130_fd_sc_hdll__tt_025C_1v80.lib | sky130_fd_sc_hdll__inv_1 x5, sky130_fd_sc_hdll__nand2_1 x8, sky130_fd_sc_hdll__xnor2_1 x7 | SAT proof: 3 used cells equal to the kit, outputs equal, majority, parity equal to the design | 0.3553 | equal | PASS |
| build/full/lib/hd/grounded/sky130_fd_sc_hd__tt_025C_1v80.lib | sky130_fd_sc_hd__inv_1 x5, sky130_fd_sc_hd__nand2_1 x8, sky130_fd_sc_hd__xnor2_1 x7 | SAT proof: 3 used cells equal to the kit, outputs equal, majority, parity equal to the design | 0.3707 | equal | PASS |
| build/full/lib/hdll/grounded/sky130_fd_sc_hdll__tt_025C_1v80.lib | sky130_fd_sc_hdll__inv_1 x5, sky130_fd_sc_hdll__nand2_1 x8, sky130_fd_sc_hdll__xnor2_1 x7 | SAT proof: 3 used cells equal to the kit, outputs equal, majority, parity equal to the design | 0.4203 | equal | PASS |
| build/full/lib/hd/reduced/sky130_fd_sc_hd__tt_025C_1v80.lib | sky130_fd_sc_hd__inv_1 x5, sky130_fd_sc_hd__nand2_1 x8, sky130_fd_sc_hd__xnor2_1 x7 | SAT proof: 3 used cells equal to the kit, outputs equal, majority, parity equal to the design | 0.3734 | equal | PASS |
| build/full/lib/hdll/reduced/sky130_fd_sc_hdll__tt_025C_1v80.lib | sky130_fd_sc_hdll__inv_1 x5, sky130_fd_sc_hdll__nand2_1 x8, sky130_fd_sc_hdll__xnor2_1 x7 | SAT proof: 3 used cells equal to the kit, outputs equal, majority, parity equal to the design | 0.4236 | equal | PASS |
| build/full/lib/hd/plain/sky130_fd_sc_hd__ss_n40C_1v44.lib | sky130_fd_sc_hd__inv_1 x5, sky130_fd_sc_hd__nand2_1 x8, sky130_fd_sc_hd__xnor2_1 x7 | SAT proof: 3 used cells equal to the kit, outputs equal, majority, parity equal to the design | 0.8581 | equal | PASS |
| build/full/lib/hdll/plain/sky130_fd_sc_hdll__ss_n40C_1v44.lib | sky130_fd_sc_hdll__inv_1 x5, sky130_fd_sc_hdll__nand2_1 x8, sky130_fd_sc_hdll__xnor2_1 x7 | SAT proof: 3 used cells equal to the kit, outputs equal, majority, parity equal to the design | 1.0069 | equal | PASS |
| build/full/lib/hd/plain/sky130_fd_sc_hd__ff_100C_1v95.lib | sky130_fd_sc_hd__inv_1 x5, sky130_fd_sc_hd__nand2_1 x8, sky130_fd_sc_hd__xnor2_1 x7 | SAT proof: 3 used cells equal to the kit, outputs equal, majority, parity equal to the design | 0.2442 | equal | PASS |
| build/full/lib/hdll/plain/sky130_fd_sc_hdll__ff_100C_1v95.lib | sky130_fd_sc_hdll__inv_1 x5, sky130_fd_sc_hdll__nand2_1 x8, sky130_fd_sc_hdll__xnor2_1 x7 | SAT proof: 3 used cells equal to the kit, outputs equal, majority, parity equal to the design | 0.2672 | equal | PASS |
