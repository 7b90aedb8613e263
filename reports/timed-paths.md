# Timed paths

Run: CI on commit 1d51150

Command: `scripts/timed_path.py --jobs 2 --cells cells.toml --netlist 'build/netlists/{lib}/{policy}/{cell}.spice' --run-root build/timed-paths --csv build/report/timed-paths.csv --markdown build/report/timed-paths.md --run 'CI on commit 1d51150' build/lib/hd/coupled/sky130_fd_sc_hd__tt_025C_1v80.lib build/lib/hdll/coupled/sky130_fd_sc_hdll__tt_025C_1v80.lib build/lib/hd/plain/sky130_fd_sc_hd__tt_025C_1v80.lib build/lib/hdll/plain/sky130_fd_sc_hdll__tt_025C_1v80.lib build/lib/hd/grounded/sky130_fd_sc_hd__tt_025C_1v80.lib build/lib/hdll/grounded/sky130_fd_sc_hdll__tt_025C_1v80.lib build/lib/hd/reduced/sky130_fd_sc_hd__tt_025C_1v80.lib build/lib/hdll/reduced/sky130_fd_sc_hdll__tt_025C_1v80.lib build/lib/hd/plain/sky130_fd_sc_hd__ss_n40C_1v44.lib build/lib/hdll/plain/sky130_fd_sc_hdll__ss_n40C_1v44.lib build/lib/hd/plain/sky130_fd_sc_hd__ff_100C_1v95.lib build/lib/hdll/plain/sky130_fd_sc_hdll__ff_100C_1v95.lib`

Date: 2026-12-21 17:26 UTC

Each row compares OpenSTA's arrival at the path's output with one ngspice run of the whole path, for a rising and a falling input edge, first with the delays that OpenSTA computes from the Liberty and again after OpenSTA reads back the SDF that it wrote (the SDF columns). An error is OpenSTA minus ngspice in percent of ngspice, and a row passes when all four errors are within 10%. The read-back must also annotate every cell arc and every wire of the path, because an arc that the SDF leaves out keeps its Liberty delay and would pass unseen.

Where the library carries LVF tables, a second OpenSTA run in POCV mode gives the late sigma of each path (the sigma columns). The sigma is not judged against ngspice. Each stage's sigma and the path sigma must agree with a hand calculation from the library's own tables within 1%, or the row fails. OpenSTA counts a stage whose arc has no sigma table (ocv_sigma or ocv_std_dev) for its edge as zero, so a path sigma is given only where every stage has one. Elsewhere the sigma column shows partial LVF, the verdict names the stages without tables, and the sigma of every stage is still checked. A library without LVF tables shows no LVF.

| Library | Policy | Corner | OpenSTA rise, ps | Sigma rise, ps | ngspice rise, ps | Error rise | OpenSTA fall, ps | Sigma fall, ps | ngspice fall, ps | Error fall | SDF rise, ps | SDF error rise | SDF fall, ps | SDF error fall | Verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| hd | coupled | tt_025C_1v80 | 729.8 | partial LVF | 720.7 | +1.26% | 825.1 | partial LVF | 847.8 | -2.68% | 729.6 | +1.23% | 824.9 | -2.70% | pass; no path sigma: stages 2 (inv_1), 3 (nand2_1) and 5 (nand2_1) carry no LVF |
| hdll | coupled | tt_025C_1v80 | 799.0 | partial LVF | 787.8 | +1.42% | 908.4 | partial LVF | 931.4 | -2.47% | 798.9 | +1.40% | 908.4 | -2.47% | pass; no path sigma: stages 2 (inv_1), 3 (nand2_1) and 5 (nand2_1) carry no LVF |
| hd | plain | tt_025C_1v80 | 647.7 | no LVF | 635.0 | +2.00% | 740.8 | no LVF | 762.7 | -2.87% | 647.6 | +1.98% | 740.8 | -2.87% | pass |
| hdll | plain | tt_025C_1v80 | 706.9 | no LVF | 692.0 | +2.15% | 814.1 | no LVF | 837.5 | -2.79% | 707.0 | +2.16% | 814.2 | -2.78% | pass |
| hd | grounded | tt_025C_1v80 | 723.9 | no LVF | 715.7 | +1.14% | 820.1 | no LVF | 844.6 | -2.90% | 723.8 | +1.13% | 820.0 | -2.91% | pass |
| hdll | grounded | tt_025C_1v80 | 792.5 | no LVF | 782.2 | +1.32% | 902.6 | no LVF | 927.6 | -2.69% | 792.3 | +1.30% | 902.5 | -2.70% | pass |
| hd | reduced | tt_025C_1v80 | 729.9 | no LVF | 720.7 | +1.28% | 825.2 | no LVF | 847.8 | -2.67% | 729.8 | +1.26% | 825.0 | -2.69% | pass |
| hdll | reduced | tt_025C_1v80 | 799.1 | no LVF | 787.8 | +1.43% | 908.5 | no LVF | 931.4 | -2.46% | 798.9 | +1.40% | 908.3 | -2.48% | pass |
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
