# Sign-off of every library and policy

Each row gives one signoff run's verdict, the kit median error of each written corner, the number of arcs items with table and ngspice values, the arcs item furthest from its fresh ngspice run (in percent of ngspice and in ps) and the planted faults that the faults check caught, as scripts/signoff_report.py reads them from the run's report.json.

| Run | Verdict | Kit median error | Arcs items | Worst arcs item | Planted faults |
|---|---|---|---|---|---|
| hd-coupled | OPEN | tt_025C_1v80_extracted_pct 5.42% | 56 | -2.18% (-3.39 ps) at sky130_fd_sc_hd__nand2_1/tt_025C_1v80/delay/B-Y/fall/between | 4 of 4 caught |
| hd-plain | PASS | ff_100C_1v95_plain_pct 9.16%; ss_n40C_1v44_plain_pct 20.91%; tt_025C_1v80_plain_pct 6.91% | 168 | -2.42% (-3.50 ps) at sky130_fd_sc_hd__nand2_1/tt_025C_1v80/delay/B-Y/fall/between | n/a |
| hd-grounded | OPEN | tt_025C_1v80_extracted_pct 4.80% | 56 | -2.18% (-3.39 ps) at sky130_fd_sc_hd__nand2_1/tt_025C_1v80/delay/B-Y/fall/between | n/a |
| hd-reduced | OPEN | tt_025C_1v80_extracted_pct 5.42% | 56 | -2.18% (-3.39 ps) at sky130_fd_sc_hd__nand2_1/tt_025C_1v80/delay/B-Y/fall/between | n/a |
| hdll-coupled | OPEN | tt_025C_1v80_extracted_pct 5.02% | 56 | -2.08% (-3.30 ps) at sky130_fd_sc_hdll__xnor2_1/tt_025C_1v80/delay/B-Y@A/fall | n/a |
| hdll-plain | PASS | ff_100C_1v95_plain_pct 7.39%; ss_n40C_1v44_plain_pct 19.64%; tt_025C_1v80_plain_pct 6.86% | 168 | +3.93% (+1.03 ps) at sky130_fd_sc_hdll__inv_1/ss_n40C_1v44/slew/A-Y/fall/between | n/a |
| hdll-grounded | OPEN | tt_025C_1v80_extracted_pct 4.68% | 56 | -2.26% (-3.43 ps) at sky130_fd_sc_hdll__xnor2_1/tt_025C_1v80/delay/B-Y@A/fall | n/a |
| hdll-reduced | OPEN | tt_025C_1v80_extracted_pct 5.02% | 56 | -2.08% (-3.31 ps) at sky130_fd_sc_hdll__xnor2_1/tt_025C_1v80/delay/B-Y@A/fall | n/a |

Made by CI on commit 3e02a98.
