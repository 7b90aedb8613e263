# Full sample at every corner and policy

The full sample holds the xnor2_1, inv_1 and nand2_1 twins at tt_025C_1v80, ss_n40C_1v44 and ff_100C_1v95 in the coupled, plain, grounded and reduced policies. These runs were made on commit ebccd91 on 2026-12-21 with `make -j 8 full`, `make signoff-full`, `make corner-medians-full`, `make mapping-full` and `make timed-paths-full`. CI covers the same cells at tt in every policy and at ss and ff in the plain policy, which is the only policy written there.

## Signoff

| Run | Verdict |
|---|---|
| hd-coupled-full | SIGNOFF OPEN (not signed off): 1 passed; open: logic, liberty, arcs, reference; not applicable: spec, rebuilt, goals, faults |
| hd-plain-full | SIGNOFF PASS: 5 passed; not applicable: spec, rebuilt, goals, faults |
| hd-grounded-full | SIGNOFF OPEN (not signed off): 4 passed; open: liberty; not applicable: spec, rebuilt, goals, faults |
| hd-reduced-full | SIGNOFF OPEN (not signed off): 1 passed; open: logic, liberty, arcs, reference; not applicable: spec, rebuilt, goals, faults |
| hdll-coupled-full | SIGNOFF OPEN (not signed off): 1 passed; open: logic, liberty, arcs, reference; not applicable: spec, rebuilt, goals, faults |
| hdll-plain-full | SIGNOFF PASS: 5 passed; not applicable: spec, rebuilt, goals, faults |
| hdll-grounded-full | SIGNOFF OPEN (not signed off): 4 passed; open: liberty; not applicable: spec, rebuilt, goals, faults |
| hdll-reduced-full | SIGNOFF OPEN (not signed off): 1 passed; open: logic, liberty, arcs, reference; not applicable: spec, rebuilt, goals, faults |

A run whose every corner is left out ends open on its logic, liberty, arcs and reference checks under the 'tool:' rows of `signoff/pending`, because signoff cannot run a models configuration with no library.

## Kit median of every corner

Made by make corner-medians-full on commit ebccd91.

| Library | Policy | Corner | Kit median error | Signed median, own against kit | Outcome |
|---|---|---|---|---|---|
| hd | coupled | ff_100C_1v95 | 25.17% | +24.94% | left out |
| hd | coupled | ss_n40C_1v44 | 14.24% | -8.83% | left out |
| hd | coupled | tt_025C_1v80 | 10.44% | +10.28% | left out |
| hd | grounded | ff_100C_1v95 | 24.82% | +24.50% | left out |
| hd | grounded | ss_n40C_1v44 | 14.50% | -9.65% | left out |
| hd | grounded | tt_025C_1v80 | 9.89% | +9.71% | written |
| hd | plain | ff_100C_1v95 | 10.78% | +9.61% | written |
| hd | plain | ss_n40C_1v44 | 19.81% | -18.69% | written |
| hd | plain | tt_025C_1v80 | 6.20% | -2.22% | written |
| hd | reduced | ff_100C_1v95 | 25.19% | +24.95% | left out |
| hd | reduced | ss_n40C_1v44 | 14.24% | -8.82% | left out |
| hd | reduced | tt_025C_1v80 | 10.44% | +10.26% | left out |
| hdll | coupled | ff_100C_1v95 | 21.92% | +21.73% | left out |
| hdll | coupled | ss_n40C_1v44 | 14.64% | -0.43% | left out |
| hdll | coupled | tt_025C_1v80 | 10.01% | +9.90% | left out |
| hdll | grounded | ff_100C_1v95 | 21.44% | +21.22% | left out |
| hdll | grounded | ss_n40C_1v44 | 14.32% | -0.55% | left out |
| hdll | grounded | tt_025C_1v80 | 9.47% | +9.37% | written |
| hdll | plain | ff_100C_1v95 | 8.74% | +5.34% | written |
| hdll | plain | ss_n40C_1v44 | 19.30% | -12.45% | written |
| hdll | plain | tt_025C_1v80 | 6.37% | -3.46% | written |
| hdll | reduced | ff_100C_1v95 | 21.92% | +21.73% | left out |
| hdll | reduced | ss_n40C_1v44 | 14.64% | -0.43% | left out |
| hdll | reduced | tt_025C_1v80 | 10.01% | +9.90% | left out |

## Timed paths

# Timed paths

Run: make timed-paths-full on commit ebccd91

Command: `scripts/timed_path.py --jobs 2 --cells cells.toml --netlist 'build/netlists/{lib}/{policy}/{cell}.spice' --run-root build/timed-paths-full --csv build/report/timed-paths-full.csv --markdown build/report/timed-paths-full.md --run 'make timed-paths-full on commit ebccd91' build/full/lib/hd/plain/sky130_fd_sc_hd__tt_025C_1v80.lib build/full/lib/hdll/plain/sky130_fd_sc_hdll__tt_025C_1v80.lib build/full/lib/hd/grounded/sky130_fd_sc_hd__tt_025C_1v80.lib build/full/lib/hdll/grounded/sky130_fd_sc_hdll__tt_025C_1v80.lib build/full/lib/hd/plain/sky130_fd_sc_hd__ss_n40C_1v44.lib build/full/lib/hdll/plain/sky130_fd_sc_hdll__ss_n40C_1v44.lib build/full/lib/hd/plain/sky130_fd_sc_hd__ff_100C_1v95.lib build/full/lib/hdll/plain/sky130_fd_sc_hdll__ff_100C_1v95.lib`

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

## Yosys mapping

| Library | Cells used | Worst arrival (ns) | Endpoint | Result |
|---|---|---|---|---|
| build/full/lib/hd/plain/sky130_fd_sc_hd__tt_025C_1v80.lib | sky130_fd_sc_hd__inv_1 x5, sky130_fd_sc_hd__nand2_1 x8, sky130_fd_sc_hd__xnor2_1 x7 | 0.3208 | equal | PASS |
| build/full/lib/hdll/plain/sky130_fd_sc_hdll__tt_025C_1v80.lib | sky130_fd_sc_hdll__inv_1 x5, sky130_fd_sc_hdll__nand2_1 x8, sky130_fd_sc_hdll__xnor2_1 x7 | 0.3639 | equal | PASS |
| build/full/lib/hd/grounded/sky130_fd_sc_hd__tt_025C_1v80.lib | sky130_fd_sc_hd__inv_1 x5, sky130_fd_sc_hd__nand2_1 x8, sky130_fd_sc_hd__xnor2_1 x7 | 0.3946 | equal | PASS |
| build/full/lib/hdll/grounded/sky130_fd_sc_hdll__tt_025C_1v80.lib | sky130_fd_sc_hdll__inv_1 x5, sky130_fd_sc_hdll__nand2_1 x8, sky130_fd_sc_hdll__xnor2_1 x7 | 0.4473 | equal | PASS |
| build/full/lib/hd/plain/sky130_fd_sc_hd__ss_n40C_1v44.lib | sky130_fd_sc_hd__inv_1 x5, sky130_fd_sc_hd__nand2_1 x8, sky130_fd_sc_hd__xnor2_1 x7 | 0.8714 | equal | PASS |
| build/full/lib/hdll/plain/sky130_fd_sc_hdll__ss_n40C_1v44.lib | sky130_fd_sc_hdll__inv_1 x5, sky130_fd_sc_hdll__nand2_1 x8, sky130_fd_sc_hdll__xnor2_1 x7 | 1.0214 | equal | PASS |
| build/full/lib/hd/plain/sky130_fd_sc_hd__ff_100C_1v95.lib | sky130_fd_sc_hd__inv_1 x5, sky130_fd_sc_hd__nand2_1 x8, sky130_fd_sc_hd__xnor2_1 x7 | 0.2493 | equal | PASS |
| build/full/lib/hdll/plain/sky130_fd_sc_hdll__ff_100C_1v95.lib | sky130_fd_sc_hdll__inv_1 x5, sky130_fd_sc_hdll__nand2_1 x8, sky130_fd_sc_hdll__xnor2_1 x7 | 0.2738 | equal | PASS |
