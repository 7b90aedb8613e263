# Sigma of the xnor2_1 twins at tt_025C_1v80

Early and late sigma in ps (early / late) of every delay table of each arc, at the smallest and largest corners and the centre entry (2, 2) of the 4 by 4 sigma grid, in each policy. Each figure is drawn from 100 Monte Carlo samples on the tt_mm section by `fsig mc`, about the nominal table value.

Run: make full on commit 28027d9. Command: `scripts/sigma_report.py --function xnor2_1 --markdown build/report/sigma-xnor2_1.md --run 'make full on commit 28027d9'`. Date: 2026-12-21.

## sky130_fd_sc_hd__xnor2_1

| Arc | Table | Slew (ns) | Load (fF) | coupled | plain | grounded | reduced |
|---|---|---|---|---|---|---|---|
| A negative when !B | cell_fall | 0.01 | 0.5 | 1.24 / 1.56 | 1.06 / 1.33 | 1.23 / 1.54 | 1.24 / 1.56 |
| A negative when !B | cell_fall | 0.466527 | 9.66 | 12.99 / 16.34 | 12.94 / 16.28 | 12.99 / 16.33 | 12.99 / 16.33 |
| A negative when !B | cell_fall | 1.5 | 69.6 | 42.68 / 53.81 | 42.46 / 53.60 | 42.66 / 53.80 | 42.68 / 53.81 |
| A negative when !B | cell_rise | 0.01 | 0.5 | 1.59 / 2.08 | 1.37 / 1.77 | 1.61 / 2.11 | 1.59 / 2.08 |
| A negative when !B | cell_rise | 0.466527 | 9.66 | 6.95 / 7.41 | 6.91 / 7.21 | 6.95 / 7.44 | 6.95 / 7.41 |
| A negative when !B | cell_rise | 1.5 | 69.6 | 28.70 / 32.18 | 28.37 / 31.76 | 28.74 / 32.18 | 28.73 / 32.16 |
| A positive when B | cell_fall | 0.01 | 0.5 | 1.95 / 2.75 | 1.51 / 2.10 | 1.93 / 2.71 | 1.95 / 2.75 |
| A positive when B | cell_fall | 0.466527 | 9.66 | 6.29 / 7.74 | 6.07 / 7.25 | 6.28 / 7.71 | 6.29 / 7.74 |
| A positive when B | cell_fall | 1.5 | 69.6 | 22.00 / 25.43 | 22.33 / 24.64 | 21.97 / 25.38 | 22.00 / 25.42 |
| A positive when B | cell_rise | 0.01 | 0.5 | 1.85 / 1.89 | 1.41 / 1.45 | 1.83 / 1.87 | 1.85 / 1.89 |
| A positive when B | cell_rise | 0.466527 | 9.66 | 15.45 / 16.55 | 15.15 / 16.36 | 15.44 / 16.53 | 15.46 / 16.55 |
| A positive when B | cell_rise | 1.5 | 69.6 | 47.25 / 49.94 | 45.59 / 48.56 | 47.15 / 49.99 | 47.25 / 49.95 |
| B negative when !A | cell_fall | 0.01 | 0.5 | 0.83 / 0.92 | 0.70 / 0.78 | 0.81 / 0.92 | 0.83 / 0.92 |
| B negative when !A | cell_fall | 0.466527 | 9.66 | 15.16 / 12.56 | 15.11 / 12.53 | 15.15 / 12.55 | 15.16 / 12.56 |
| B negative when !A | cell_fall | 1.5 | 69.6 | 49.31 / 40.75 | 49.25 / 40.82 | 49.26 / 40.75 | 49.30 / 40.75 |
| B negative when !A | cell_rise | 0.01 | 0.5 | 1.49 / 2.10 | 1.27 / 1.77 | 1.49 / 2.11 | 1.49 / 2.10 |
| B negative when !A | cell_rise | 0.466527 | 9.66 | 5.04 / 8.21 | 4.90 / 7.81 | 5.05 / 8.22 | 5.04 / 8.21 |
| B negative when !A | cell_rise | 1.5 | 69.6 | 23.44 / 36.74 | 23.11 / 36.17 | 23.44 / 36.74 | 23.43 / 36.75 |
| B positive when A | cell_fall | 0.01 | 0.5 | 2.76 / 2.54 | 1.90 / 1.72 | 2.64 / 2.43 | 2.76 / 2.54 |
| B positive when A | cell_fall | 0.466527 | 9.66 | 8.27 / 7.06 | 7.64 / 6.65 | 8.19 / 7.03 | 8.27 / 7.06 |
| B positive when A | cell_fall | 1.5 | 69.6 | 28.24 / 26.16 | 27.25 / 26.08 | 28.14 / 26.17 | 28.24 / 26.16 |
| B positive when A | cell_rise | 0.01 | 0.5 | 1.91 / 1.91 | 1.37 / 1.37 | 1.79 / 1.80 | 1.91 / 1.91 |
| B positive when A | cell_rise | 0.466527 | 9.66 | 15.53 / 13.36 | 14.97 / 12.99 | 15.42 / 13.26 | 15.53 / 13.36 |
| B positive when A | cell_rise | 1.5 | 69.6 | 45.27 / 40.92 | 43.05 / 39.49 | 45.35 / 40.71 | 45.27 / 40.95 |

## sky130_fd_sc_hdll__xnor2_1

| Arc | Table | Slew (ns) | Load (fF) | coupled | plain | grounded | reduced |
|---|---|---|---|---|---|---|---|
| A negative when !B | cell_fall | 0.01 | 0.5 | 1.40 / 1.26 | 1.18 / 1.06 | 1.39 / 1.25 | 1.40 / 1.26 |
| A negative when !B | cell_fall | 0.466527 | 10.2 | 12.88 / 14.59 | 12.81 / 14.59 | 12.87 / 14.59 | 12.88 / 14.59 |
| A negative when !B | cell_fall | 1.5 | 46 | 41.11 / 46.64 | 40.95 / 46.65 | 41.10 / 46.63 | 41.11 / 46.64 |
| A negative when !B | cell_rise | 0.01 | 0.5 | 1.75 / 2.52 | 1.49 / 2.14 | 1.76 / 2.54 | 1.75 / 2.53 |
| A negative when !B | cell_rise | 0.466527 | 10.2 | 6.99 / 8.28 | 6.75 / 7.92 | 6.98 / 8.32 | 6.99 / 8.28 |
| A negative when !B | cell_rise | 1.5 | 46 | 23.05 / 27.10 | 22.70 / 26.61 | 23.06 / 27.10 | 23.06 / 27.08 |
| A positive when B | cell_fall | 0.01 | 0.5 | 2.71 / 2.25 | 2.07 / 1.74 | 2.68 / 2.21 | 2.71 / 2.25 |
| A positive when B | cell_fall | 0.466527 | 10.2 | 7.16 / 6.16 | 6.64 / 5.93 | 7.12 / 6.13 | 7.16 / 6.16 |
| A positive when B | cell_fall | 1.5 | 46 | 19.99 / 19.56 | 19.04 / 19.53 | 19.96 / 19.52 | 19.99 / 19.56 |
| A positive when B | cell_rise | 0.01 | 0.5 | 2.13 / 1.61 | 1.56 / 1.20 | 2.10 / 1.57 | 2.13 / 1.61 |
| A positive when B | cell_rise | 0.466527 | 10.2 | 12.61 / 13.58 | 12.47 / 13.52 | 12.60 / 13.58 | 12.60 / 13.60 |
| A positive when B | cell_rise | 1.5 | 46 | 37.72 / 40.79 | 36.83 / 40.18 | 37.70 / 40.81 | 37.70 / 40.80 |
| B negative when !A | cell_fall | 0.01 | 0.5 | 1.07 / 1.21 | 0.92 / 1.01 | 1.08 / 1.18 | 1.07 / 1.21 |
| B negative when !A | cell_fall | 0.466527 | 10.2 | 14.47 / 18.65 | 14.41 / 18.61 | 14.45 / 18.64 | 14.47 / 18.65 |
| B negative when !A | cell_fall | 1.5 | 46 | 46.43 / 59.74 | 46.39 / 59.75 | 46.40 / 59.74 | 46.43 / 59.74 |
| B negative when !A | cell_rise | 0.01 | 0.5 | 1.63 / 2.53 | 1.39 / 2.13 | 1.65 / 2.52 | 1.63 / 2.53 |
| B negative when !A | cell_rise | 0.466527 | 10.2 | 6.61 / 8.61 | 6.33 / 8.17 | 6.61 / 8.61 | 6.61 / 8.60 |
| B negative when !A | cell_rise | 1.5 | 46 | 22.65 / 28.56 | 22.23 / 28.00 | 22.65 / 28.56 | 22.66 / 28.56 |
| B positive when A | cell_fall | 0.01 | 0.5 | 2.43 / 3.00 | 1.62 / 2.04 | 2.30 / 2.83 | 2.43 / 3.00 |
| B positive when A | cell_fall | 0.466527 | 10.2 | 5.78 / 7.40 | 5.09 / 6.80 | 5.67 / 7.28 | 5.78 / 7.40 |
| B positive when A | cell_fall | 1.5 | 46 | 16.08 / 21.00 | 15.14 / 20.47 | 15.98 / 20.92 | 16.08 / 21.00 |
| B positive when A | cell_rise | 0.01 | 0.5 | 2.36 / 1.76 | 1.71 / 1.23 | 2.24 / 1.62 | 2.36 / 1.77 |
| B positive when A | cell_rise | 0.466527 | 10.2 | 17.24 / 14.00 | 16.48 / 13.72 | 17.09 / 13.88 | 17.24 / 14.00 |
| B positive when A | cell_rise | 1.5 | 46 | 52.13 / 42.07 | 49.56 / 40.84 | 51.87 / 41.91 | 52.13 / 42.07 |

