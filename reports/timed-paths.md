# Timed paths

Run: CI on commit 6fa5115

Command: `scripts/timed_path.py --jobs 2 --cells cells.toml --netlist 'build/netlists/{lib}/{policy}/{cell}.spice' --path flow/timed_path.toml --path flow/one_stage_path.toml --run-root build/timed-paths --csv build/report/timed-paths.csv --markdown build/report/timed-paths.md --run 'CI on commit 6fa5115' build/lib/hd/coupled/sky130_fd_sc_hd__tt_025C_1v80.lib build/lib/hdll/coupled/sky130_fd_sc_hdll__tt_025C_1v80.lib build/lib/hd/plain/sky130_fd_sc_hd__tt_025C_1v80.lib build/lib/hdll/plain/sky130_fd_sc_hdll__tt_025C_1v80.lib build/lib/hd/grounded/sky130_fd_sc_hd__tt_025C_1v80.lib build/lib/hdll/grounded/sky130_fd_sc_hdll__tt_025C_1v80.lib build/lib/hd/reduced/sky130_fd_sc_hd__tt_025C_1v80.lib build/lib/hdll/reduced/sky130_fd_sc_hdll__tt_025C_1v80.lib build/lib/hd/plain/sky130_fd_sc_hd__ss_n40C_1v44.lib build/lib/hdll/plain/sky130_fd_sc_hdll__ss_n40C_1v44.lib build/lib/hd/plain/sky130_fd_sc_hd__ff_100C_1v95.lib build/lib/hdll/plain/sky130_fd_sc_hdll__ff_100C_1v95.lib`

Date: 2026-12-22 01:13 UTC

Paths:

- `timed_path`: 5 stages (xnor2_1 A, inv_1 A, nand2_1 A, xnor2_1 A, nand2_1 B), a wire of 150 ohm and 6 fF on every stage output, 10 fF on the output port, input slew 0.1 ns.
- `one_stage`: 1 stage (inv_1 A), no wire, no load on the output port, whose net also drives 2 branches off the path (inv_1 into inv_1, nand2_1 into inv_1), input slews 0.5 and 0.05 ns.

Each row compares OpenSTA's arrival at the path's output with one ngspice run of the whole path, for a rising and a falling input edge, first with the delays that OpenSTA computes from the Liberty and again after OpenSTA reads back the SDF that it wrote (the SDF columns). An error is OpenSTA minus ngspice in percent of ngspice, and a row passes when all four errors are within 10%. The read-back must also annotate every cell arc and every wire of the path, because an arc that the SDF leaves out keeps its Liberty delay and would pass unseen.

Where the library carries LVF tables, a second OpenSTA run in POCV mode gives the late sigma of each path (the sigma columns). The sigma is not judged against ngspice. Each stage's sigma and the path sigma must agree with a hand calculation from the library's own tables within 1%, or the row fails. OpenSTA counts a stage whose arc has no sigma table (ocv_sigma or ocv_std_dev) for its edge as zero, so a path sigma is given only where every stage has one. Elsewhere the sigma column shows partial LVF, the verdict names the stages without tables, and the sigma of every stage is still checked. A library without LVF tables shows no LVF.

| Path | Input slew, ns | Library | Policy | Corner | OpenSTA rise, ps | Sigma rise, ps | ngspice rise, ps | Error rise | OpenSTA fall, ps | Sigma fall, ps | ngspice fall, ps | Error fall | SDF rise, ps | SDF error rise | SDF fall, ps | SDF error fall | Verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| timed_path | 0.1 | hd | coupled | tt_025C_1v80 | 718.5 | partial LVF | 720.7 | -0.31% | 809.9 | partial LVF | 847.8 | -4.47% | 718.5 | -0.31% | 809.8 | -4.49% | pass; no path sigma: stages 2 (inv_1), 3 (nand2_1) and 5 (nand2_1) carry no LVF |
| timed_path | 0.1 | hdll | coupled | tt_025C_1v80 | 787.7 | partial LVF | 787.8 | -0.02% | 891.8 | partial LVF | 931.4 | -4.25% | 787.7 | -0.02% | 891.8 | -4.25% | pass; no path sigma: stages 2 (inv_1), 3 (nand2_1) and 5 (nand2_1) carry no LVF |
| timed_path | 0.1 | hd | plain | tt_025C_1v80 | 639.9 | no LVF | 635.0 | +0.77% | 729.4 | no LVF | 762.7 | -4.36% | 639.9 | +0.77% | 729.3 | -4.38% | pass |
| timed_path | 0.1 | hdll | plain | tt_025C_1v80 | 699.1 | no LVF | 692.0 | +1.02% | 801.9 | no LVF | 837.5 | -4.25% | 699.2 | +1.03% | 801.9 | -4.25% | pass |
| timed_path | 0.1 | hd | grounded | tt_025C_1v80 | 714.9 | no LVF | 715.7 | -0.12% | 807.8 | no LVF | 844.6 | -4.35% | 714.8 | -0.13% | 807.7 | -4.36% | pass |
| timed_path | 0.1 | hdll | grounded | tt_025C_1v80 | 783.5 | no LVF | 782.2 | +0.17% | 889.3 | no LVF | 927.6 | -4.13% | 783.5 | +0.17% | 889.4 | -4.11% | pass |
| timed_path | 0.1 | hd | reduced | tt_025C_1v80 | 718.6 | no LVF | 720.7 | -0.29% | 809.9 | no LVF | 847.8 | -4.47% | 718.6 | -0.29% | 809.8 | -4.49% | pass |
| timed_path | 0.1 | hdll | reduced | tt_025C_1v80 | 787.7 | no LVF | 787.8 | -0.02% | 891.9 | no LVF | 931.4 | -4.24% | 787.7 | -0.02% | 891.8 | -4.25% | pass |
| timed_path | 0.1 | hd | plain | ss_n40C_1v44 | 1736.3 | no LVF | 1653.7 | +4.99% | 1933.0 | no LVF | 2021.2 | -4.37% | 1736.3 | +4.99% | 1933.1 | -4.36% | pass |
| timed_path | 0.1 | hdll | plain | ss_n40C_1v44 | 1989.1 | no LVF | 1883.5 | +5.61% | 2203.2 | no LVF | 2288.8 | -3.74% | 1989.0 | +5.60% | 2203.1 | -3.74% | pass |
| timed_path | 0.1 | hd | plain | ff_100C_1v95 | 512.5 | no LVF | 513.6 | -0.22% | 567.7 | no LVF | 586.8 | -3.26% | 512.4 | -0.24% | 567.8 | -3.24% | pass |
| timed_path | 0.1 | hdll | plain | ff_100C_1v95 | 522.5 | no LVF | 524.4 | -0.36% | 612.9 | no LVF | 636.7 | -3.74% | 522.3 | -0.39% | 612.8 | -3.76% | pass |
| one_stage | 0.5 | hd | coupled | tt_025C_1v80 | 89.4 | partial LVF | 90.5 | -1.23% | 232.2 | partial LVF | 234.7 | -1.08% | 89.4 | -1.23% | 232.2 | -1.08% | pass; no path sigma: stage 1 (inv_1) carries no LVF |
| one_stage | 0.5 | hdll | coupled | tt_025C_1v80 | 92.5 | partial LVF | 94.1 | -1.73% | 271.8 | partial LVF | 274.2 | -0.87% | 92.5 | -1.73% | 271.8 | -0.87% | pass; no path sigma: stage 1 (inv_1) carries no LVF |
| one_stage | 0.5 | hd | plain | tt_025C_1v80 | 73.8 | no LVF | 74.7 | -1.20% | 214.9 | no LVF | 216.4 | -0.70% | 73.8 | -1.20% | 214.9 | -0.70% | pass |
| one_stage | 0.5 | hdll | plain | tt_025C_1v80 | 76.2 | no LVF | 77.3 | -1.47% | 252.1 | no LVF | 254.6 | -0.97% | 76.2 | -1.47% | 252.1 | -0.97% | pass |
| one_stage | 0.5 | hd | grounded | tt_025C_1v80 | 89.2 | no LVF | 90.3 | -1.26% | 232.0 | no LVF | 234.4 | -1.02% | 89.2 | -1.26% | 232.0 | -1.02% | pass |
| one_stage | 0.5 | hdll | grounded | tt_025C_1v80 | 92.4 | no LVF | 94.0 | -1.68% | 271.7 | no LVF | 273.9 | -0.80% | 92.4 | -1.68% | 271.7 | -0.80% | pass |
| one_stage | 0.5 | hd | reduced | tt_025C_1v80 | 89.4 | no LVF | 90.5 | -1.23% | 232.2 | no LVF | 234.7 | -1.08% | 89.4 | -1.23% | 232.2 | -1.08% | pass |
| one_stage | 0.5 | hdll | reduced | tt_025C_1v80 | 92.5 | no LVF | 94.1 | -1.73% | 271.8 | no LVF | 274.2 | -0.87% | 92.5 | -1.73% | 271.8 | -0.87% | pass |
| one_stage | 0.5 | hd | plain | ss_n40C_1v44 | 208.3 | no LVF | 209.5 | -0.58% | 432.0 | no LVF | 433.0 | -0.24% | 208.3 | -0.58% | 432.0 | -0.24% | pass |
| one_stage | 0.5 | hdll | plain | ss_n40C_1v44 | 211.6 | no LVF | 212.8 | -0.58% | 462.2 | no LVF | 463.3 | -0.25% | 211.6 | -0.58% | 462.2 | -0.25% | pass |
| one_stage | 0.5 | hd | plain | ff_100C_1v95 | 38.1 | no LVF | 39.7 | -4.05% | 139.9 | no LVF | 141.5 | -1.12% | 38.1 | -4.05% | 139.9 | -1.12% | pass |
| one_stage | 0.5 | hdll | plain | ff_100C_1v95 | 31.4 | no LVF | 33.0 | -4.97% | 181.9 | no LVF | 183.6 | -0.94% | 31.4 | -4.97% | 181.9 | -0.94% | pass |
| one_stage | 0.05 | hd | coupled | tt_025C_1v80 | 40.4 | partial LVF | 40.0 | +0.97% | 73.5 | partial LVF | 72.2 | +1.86% | 40.4 | +0.97% | 73.5 | +1.86% | pass; no path sigma: stage 1 (inv_1) carries no LVF |
| one_stage | 0.05 | hdll | coupled | tt_025C_1v80 | 41.7 | partial LVF | 41.4 | +0.79% | 84.4 | partial LVF | 83.0 | +1.69% | 41.7 | +0.79% | 84.4 | +1.69% | pass; no path sigma: stage 1 (inv_1) carries no LVF |
| one_stage | 0.05 | hd | plain | tt_025C_1v80 | 35.4 | no LVF | 35.2 | +0.54% | 64.9 | no LVF | 63.4 | +2.37% | 35.4 | +0.54% | 64.9 | +2.37% | pass |
| one_stage | 0.05 | hdll | plain | tt_025C_1v80 | 36.5 | no LVF | 36.4 | +0.38% | 74.3 | no LVF | 72.6 | +2.33% | 36.5 | +0.38% | 74.3 | +2.33% | pass |
| one_stage | 0.05 | hd | grounded | tt_025C_1v80 | 40.2 | no LVF | 39.8 | +0.92% | 73.2 | no LVF | 71.9 | +1.74% | 40.2 | +0.92% | 73.2 | +1.74% | pass |
| one_stage | 0.05 | hdll | grounded | tt_025C_1v80 | 41.5 | no LVF | 41.2 | +0.67% | 84.2 | no LVF | 82.8 | +1.66% | 41.5 | +0.67% | 84.2 | +1.66% | pass |
| one_stage | 0.05 | hd | reduced | tt_025C_1v80 | 40.4 | no LVF | 40.0 | +0.97% | 73.5 | no LVF | 72.2 | +1.86% | 40.4 | +0.97% | 73.5 | +1.86% | pass |
| one_stage | 0.05 | hdll | reduced | tt_025C_1v80 | 41.7 | no LVF | 41.4 | +0.79% | 84.5 | no LVF | 83.0 | +1.81% | 41.7 | +0.79% | 84.5 | +1.81% | pass |
| one_stage | 0.05 | hd | plain | ss_n40C_1v44 | 50.2 | no LVF | 49.7 | +0.96% | 141.5 | no LVF | 141.2 | +0.18% | 50.2 | +0.96% | 141.5 | +0.18% | pass |
| one_stage | 0.05 | hdll | plain | ss_n40C_1v44 | 51.4 | no LVF | 50.9 | +1.01% | 169.6 | no LVF | 169.8 | -0.15% | 51.4 | +1.01% | 169.6 | -0.15% | pass |
| one_stage | 0.05 | hd | plain | ff_100C_1v95 | 30.1 | no LVF | 29.7 | +1.25% | 55.3 | no LVF | 53.3 | +3.73% | 30.1 | +1.25% | 55.3 | +3.73% | pass |
| one_stage | 0.05 | hdll | plain | ff_100C_1v95 | 30.7 | no LVF | 30.7 | +0.16% | 60.2 | no LVF | 57.7 | +4.25% | 30.7 | +0.16% | 60.2 | +4.25% | pass |

Worst error: +5.61%

## Loads of the POCV run

The POCV run uses lumped loads (`set_delay_calculator lumped_cap`) in place of the SPEF wires and the default delay calculator of the judged arrivals, so each path sigma above belongs to other stage loads than the arrival beside it. The table gives the POCV mean arrival (at quantile 0) and its difference from the judged OpenSTA arrival, in ps and in percent of the judged arrival.

| Path | Input slew, ns | Library | Policy | Corner | POCV mean rise, ps | Difference rise, ps | Difference rise | POCV mean fall, ps | Difference fall, ps | Difference fall |
|---|---|---|---|---|---|---|---|---|---|---|
| timed_path | 0.1 | hd | coupled | tt_025C_1v80 | 720.7 | +2.2 | +0.31% | 812.5 | +2.6 | +0.33% |
| timed_path | 0.1 | hdll | coupled | tt_025C_1v80 | 790.9 | +3.2 | +0.41% | 894.8 | +3.0 | +0.34% |
| one_stage | 0.5 | hd | coupled | tt_025C_1v80 | 89.4 | -0.0 | -0.04% | 232.2 | -0.0 | -0.01% |
| one_stage | 0.5 | hdll | coupled | tt_025C_1v80 | 92.5 | +0.0 | +0.03% | 271.8 | -0.0 | -0.00% |
| one_stage | 0.05 | hd | coupled | tt_025C_1v80 | 40.4 | +0.0 | +0.10% | 73.5 | +0.0 | +0.02% |
| one_stage | 0.05 | hdll | coupled | tt_025C_1v80 | 41.7 | +0.0 | +0.01% | 84.4 | +0.0 | +0.05% |
