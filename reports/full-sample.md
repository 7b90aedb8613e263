# Full sample at every corner and policy

The full sample holds the xnor2_1, inv_1 and nand2_1 twins at tt_025C_1v80, ss_n40C_1v44 and ff_100C_1v95 in the coupled, plain, grounded and reduced policies. The runs below were made on 2026-12-21: `make -j 2 full` on commit 9e81609, which characterised the grounded and reduced netlists again because their first line now names their policy (the kit medians below are those of commit 90a52ae to the hundredth), then `make corner-medians-full` and `make mapping-full` on commit ee4ad21, which changes only how the mapping scripts read their environment and a test. The Monte Carlo runs, `make signoff-full` and `make timed-paths-full` were made again with sigma, as the sections below say. With the model subset, every cell library of the CI sample at tt came out byte for byte equal to its committed sample, and the kit medians above were not measured again. CI covers the same cells at tt in every policy and at ss and ff in the plain policy, which is the only policy written there.

## Sigma at tt

`make full` on commit 28027d9 drew 100 Monte Carlo samples on the tt_mm section (seeds 1000 to 1099) for every cell of the full sample in all four policies at tt_025C_1v80, and the written tt libraries of the full sample carry early and late `ocv_sigma_*` tables for every delay and transition table. `make signoff-full`, run on commit 5499f04 with the following commit's change to `flow/signoff_corners.py` (which keeps the comparison of committed samples to the CI configurations), read every one of them with the verdicts below, and its arcs check notes that it does not simulate the sigma groups.

`make direct-mc-full` on commit 28027d9 held all 1,120 entries of `flow/direct_mc_full.toml` (the corners and the centre of every sigma table of the three cells in both libraries and four policies) within 1 ps of its own Monte Carlo run. The worst was 0.67 ps, on the late rise transition sigma of the hdll xnor2_1 grounded B to Y arc with A low at 1.5 ns and 46.0 fF, every delay entry was within 0.19 ps, and the largest direct sigma was 68.0 ps.

`make check-shift-full` on commit 28027d9 compared the sigma of every arc between policies (`make report-full`). The medians of the delay sigma shifts per arc and table were:

| Pair | Delay sigma shift, median per table | Largest shift at any point |
|---|---|---|
| grounded against coupled | -0.14 ps to +0.02 ps (-1.3% to +0.1%) | 0.27 ps |
| reduced against coupled | 0.00 ps (within 0.04%) | 0.11 ps |
| coupled against plain | +0.07 ps to +0.86 ps (+0.3% to +11.7%) | 2.57 ps |

Its sigma point, the early cell_rise sigma of the hdll xnor2_1 B to Y arc with A high at 1.5 ns and 46.0 fF, gave +2.57 ps in the report and +2.57 ps in the direct run (52.13 ps against 49.56 ps). `make timed-paths-full` on commit 5499f04 gave a path sigma of 11.89 ps rising and 13.83 ps falling on hd coupled, 10.80 ps and 12.47 ps on hd plain, and 12.36 ps and 14.88 ps on hdll coupled, each checked against the stage sigmas summed in quadrature. The sigma of each arc of the xnor2_1 twins at three points in every policy is in `reports/sigma-xnor2_1.md`, and every shift is in `reports/policy-shifts-full.md`.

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

Made by make corner-medians-full on commit ee4ad21 on 2026-12-21 07:29 UTC, with `scripts/corner_medians.py --pending signoff/pending --config-dir build/signoff-config --every-row --markdown build/report/corner-medians-full.md --run 'make corner-medians-full on commit ee4ad21' build/signoff/hd-coupled-full-corners build/signoff/hd-plain-full-corners build/signoff/hd-grounded-full-corners build/signoff/hd-reduced-full-corners build/signoff/hdll-coupled-full-corners build/signoff/hdll-plain-full-corners build/signoff/hdll-grounded-full-corners build/signoff/hdll-reduced-full-corners`.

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

Run: make timed-paths-full on commit 5499f04

Command: `scripts/timed_path.py --jobs 2 --cells cells.toml --netlist 'build/netlists/{lib}/{policy}/{cell}.spice' --run-root build/timed-paths-full --csv build/report/timed-paths-full.csv --markdown build/report/timed-paths-full.md --run 'make timed-paths-full on commit 5499f04' build/full/lib/hd/coupled/sky130_fd_sc_hd__tt_025C_1v80.lib build/full/lib/hdll/coupled/sky130_fd_sc_hdll__tt_025C_1v80.lib build/full/lib/hd/plain/sky130_fd_sc_hd__tt_025C_1v80.lib build/full/lib/hdll/plain/sky130_fd_sc_hdll__tt_025C_1v80.lib build/full/lib/hd/grounded/sky130_fd_sc_hd__tt_025C_1v80.lib build/full/lib/hdll/grounded/sky130_fd_sc_hdll__tt_025C_1v80.lib build/full/lib/hd/reduced/sky130_fd_sc_hd__tt_025C_1v80.lib build/full/lib/hdll/reduced/sky130_fd_sc_hdll__tt_025C_1v80.lib build/full/lib/hd/plain/sky130_fd_sc_hd__ss_n40C_1v44.lib build/full/lib/hdll/plain/sky130_fd_sc_hdll__ss_n40C_1v44.lib build/full/lib/hd/plain/sky130_fd_sc_hd__ff_100C_1v95.lib build/full/lib/hdll/plain/sky130_fd_sc_hdll__ff_100C_1v95.lib`

Date: 2026-12-21 10:43 UTC

Each row compares OpenSTA's arrival at the path's output with one ngspice run of the whole path, for a rising and a falling input edge, first with the delays that OpenSTA computes from the Liberty and again after OpenSTA reads back the SDF that it wrote (the SDF columns). An error is OpenSTA minus ngspice in percent of ngspice, and a row passes when all four errors are within 10%.

Where the library carries LVF tables, a second OpenSTA run in POCV mode gives the late sigma of each path (the sigma columns), with lumped loads in place of the SPEF wires. The sigma is not judged against ngspice. Each stage's sigma and the path sigma must agree with a hand calculation from the library's own tables within 1%, or the row fails. A library without LVF tables shows no LVF.

| Library | Policy | Corner | OpenSTA rise, ps | Sigma rise, ps | ngspice rise, ps | Error rise | OpenSTA fall, ps | Sigma fall, ps | ngspice fall, ps | Error fall | SDF rise, ps | SDF error rise | SDF fall, ps | SDF error fall | Verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| hd | coupled | tt_025C_1v80 | 729.8 | 11.89 | 720.7 | +1.26% | 825.1 | 13.83 | 847.8 | -2.68% | 729.6 | +1.23% | 824.9 | -2.70% | pass |
| hdll | coupled | tt_025C_1v80 | 799.0 | 12.36 | 787.8 | +1.42% | 908.4 | 14.88 | 931.4 | -2.47% | 798.9 | +1.40% | 908.4 | -2.47% | pass |
| hd | plain | tt_025C_1v80 | 647.7 | 10.80 | 635.0 | +2.00% | 740.8 | 12.47 | 762.7 | -2.87% | 647.6 | +1.98% | 740.8 | -2.87% | pass |
| hdll | plain | tt_025C_1v80 | 706.9 | 11.15 | 692.0 | +2.15% | 814.1 | 13.37 | 837.5 | -2.79% | 707.0 | +2.16% | 814.2 | -2.78% | pass |
| hd | grounded | tt_025C_1v80 | 723.9 | 11.84 | 715.7 | +1.14% | 820.1 | 13.78 | 844.6 | -2.90% | 723.8 | +1.13% | 820.0 | -2.91% | pass |
| hdll | grounded | tt_025C_1v80 | 792.5 | 12.31 | 782.2 | +1.32% | 902.6 | 14.83 | 927.6 | -2.69% | 792.3 | +1.30% | 902.5 | -2.70% | pass |
| hd | reduced | tt_025C_1v80 | 729.9 | 11.89 | 720.7 | +1.28% | 825.2 | 13.83 | 847.8 | -2.67% | 729.8 | +1.26% | 825.0 | -2.69% | pass |
| hdll | reduced | tt_025C_1v80 | 799.1 | 12.36 | 787.8 | +1.43% | 908.5 | 14.88 | 931.4 | -2.46% | 798.9 | +1.40% | 908.3 | -2.48% | pass |
| hd | plain | ss_n40C_1v44 | 1762.4 | no LVF | 1653.7 | +6.57% | 1966.4 | no LVF | 2021.2 | -2.71% | 1762.4 | +6.57% | 1966.4 | -2.71% | pass |
| hdll | plain | ss_n40C_1v44 | 2015.1 | no LVF | 1883.5 | +6.99% | 2237.9 | no LVF | 2288.8 | -2.22% | 2015.0 | +6.98% | 2237.8 | -2.23% | pass |
| hd | plain | ff_100C_1v95 | 516.8 | no LVF | 513.6 | +0.61% | 574.4 | no LVF | 586.8 | -2.11% | 516.8 | +0.61% | 574.5 | -2.10% | pass |
| hdll | plain | ff_100C_1v95 | 528.1 | no LVF | 524.4 | +0.71% | 621.0 | no LVF | 636.7 | -2.47% | 528.1 | +0.71% | 620.9 | -2.49% | pass |

Worst error: +6.99%

## Yosys mapping

Made by make mapping-full on commit ee4ad21.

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
