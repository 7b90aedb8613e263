# Timed paths

Run: make timed-paths on commit 2783962

Command: `scripts/timed_path.py --jobs 2 --cells cells.toml --netlist 'build/netlists/{lib}/{policy}/{cell}.spice' --run-root build/timed-paths --csv build/report/timed-paths.csv --markdown build/report/timed-paths.md --run 'make timed-paths on commit 2783962' build/lib/hd/plain/sky130_fd_sc_hd__tt_025C_1v80.lib build/lib/hdll/plain/sky130_fd_sc_hdll__tt_025C_1v80.lib build/lib/hd/grounded/sky130_fd_sc_hd__tt_025C_1v80.lib build/lib/hdll/grounded/sky130_fd_sc_hdll__tt_025C_1v80.lib build/lib/hd/plain/sky130_fd_sc_hd__ss_n40C_1v44.lib build/lib/hdll/plain/sky130_fd_sc_hdll__ss_n40C_1v44.lib build/lib/hd/plain/sky130_fd_sc_hd__ff_100C_1v95.lib build/lib/hdll/plain/sky130_fd_sc_hdll__ff_100C_1v95.lib`

Date: 2026-12-21 02:28 UTC

Each row compares OpenSTA's arrival at the path's output with one ngspice run of the whole path, for a rising and a falling input edge. An error is OpenSTA minus ngspice in percent of ngspice, and a row passes when both errors are within 10%. The SDF columns give the arrival after OpenSTA reads back the SDF that it wrote, and are not judged.

| Library | Policy | Corner | OpenSTA rise, ps | ngspice rise, ps | Error rise | OpenSTA fall, ps | ngspice fall, ps | Error fall | SDF rise, ps | SDF fall, ps | Verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|
| hd | plain | tt_025C_1v80 | 651.3 | 636.2 | +2.37% | 758.2 | 780.3 | -2.84% | 740.1 | 705.4 | pass |
| hdll | plain | tt_025C_1v80 | 711.1 | 693.5 | +2.54% | 833.2 | 856.8 | -2.75% | 821.6 | 769.8 | pass |
| hd | grounded | tt_025C_1v80 | 759.7 | 750.8 | +1.18% | 869.6 | 899.4 | -3.31% | 841.1 | 799.9 | pass |
| hdll | grounded | tt_025C_1v80 | 833.0 | 821.2 | +1.44% | 956.9 | 987.6 | -3.11% | 936.2 | 875.2 | pass |
| hd | plain | ss_n40C_1v44 | 1771.2 | 1656.6 | +6.92% | 1998.2 | 2054.4 | -2.74% | 2119.6 | 1847.6 | pass |
| hdll | plain | ss_n40C_1v44 | 2024.7 | 1886.6 | +7.32% | 2271.4 | 2323.8 | -2.26% | 2444.9 | 2087.4 | pass |
| hd | plain | ff_100C_1v95 | 519.0 | 514.5 | +0.88% | 587.2 | 599.7 | -2.08% | 571.8 | 547.3 | pass |
| hdll | plain | ff_100C_1v95 | 531.0 | 525.4 | +1.06% | 636.1 | 651.8 | -2.41% | 607.5 | 587.1 | pass |

Worst error: +7.32%
