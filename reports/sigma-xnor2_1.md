# Sigma of the xnor2_1 twins at tt_025C_1v80

Early and late sigma in ps (early / late) of every delay table of each arc, at the smallest and largest corners and the centre entry (2, 2) of the 4 by 4 sigma grid, in each policy. Each figure is drawn from 100 Monte Carlo samples on the tt_mm section by `fsig mc`, about the nominal table value.

Run: make full on commit 9af4920, written by make sigma-report on commit bda25a0. Command: `scripts/sigma_report.py --function xnor2_1 --markdown build/report/sigma-xnor2_1.md --run 'make full on commit 9af4920, written by make sigma-report on commit bda25a0'`. Date: 2026-12-21.

## sky130_fd_sc_hd__xnor2_1

| Arc | Table | Slew (ns) | Load (fF) | coupled | plain | grounded | reduced |
|---|---|---|---|---|---|---|---|
| A negative when !B | cell_fall | 0.01 | 0.5 | 1.24 / 1.56 | 1.06 / 1.33 | 1.23 / 1.54 | 1.24 / 1.56 |
| A negative when !B | cell_fall | 0.466527 | 9.66 | 13.02 / 16.37 | 12.97 / 16.31 | 13.02 / 16.36 | 13.02 / 16.36 |
| A negative when !B | cell_fall | 1.5 | 69.6 | 42.78 / 53.91 | 42.57 / 53.69 | 42.77 / 53.89 | 42.78 / 53.90 |
| A negative when !B | cell_rise | 0.01 | 0.5 | 1.61 / 2.10 | 1.39 / 1.78 | 1.63 / 2.13 | 1.61 / 2.09 |
| A negative when !B | cell_rise | 0.466527 | 9.66 | 6.95 / 7.42 | 6.91 / 7.21 | 6.95 / 7.44 | 6.95 / 7.41 |
| A negative when !B | cell_rise | 1.5 | 69.6 | 28.74 / 32.22 | 28.41 / 31.79 | 28.78 / 32.21 | 28.76 / 32.19 |
| A positive when B | cell_fall | 0.01 | 0.5 | 1.97 / 2.77 | 1.52 / 2.11 | 1.95 / 2.73 | 1.97 / 2.77 |
| A positive when B | cell_fall | 0.466527 | 9.66 | 6.30 / 7.76 | 6.08 / 7.26 | 6.29 / 7.72 | 6.30 / 7.75 |
| A positive when B | cell_fall | 1.5 | 69.6 | 22.00 / 25.43 | 22.33 / 24.64 | 21.98 / 25.38 | 22.01 / 25.42 |
| A positive when B | cell_rise | 0.01 | 0.5 | 1.85 / 1.89 | 1.41 / 1.45 | 1.83 / 1.87 | 1.85 / 1.89 |
| A positive when B | cell_rise | 0.466527 | 9.66 | 15.45 / 16.56 | 15.15 / 16.37 | 15.44 / 16.53 | 15.46 / 16.55 |
| A positive when B | cell_rise | 1.5 | 69.6 | 47.26 / 49.94 | 45.59 / 48.57 | 47.16 / 50.00 | 47.26 / 49.95 |
| B negative when !A | cell_fall | 0.01 | 0.5 | 0.83 / 0.92 | 0.70 / 0.78 | 0.81 / 0.92 | 0.83 / 0.92 |
| B negative when !A | cell_fall | 0.466527 | 9.66 | 15.21 / 12.61 | 15.15 / 12.58 | 15.20 / 12.60 | 15.21 / 12.61 |
| B negative when !A | cell_fall | 1.5 | 69.6 | 49.47 / 40.93 | 49.41 / 41.00 | 49.42 / 40.93 | 49.46 / 40.93 |
| B negative when !A | cell_rise | 0.01 | 0.5 | 1.52 / 2.12 | 1.29 / 1.79 | 1.52 / 2.13 | 1.52 / 2.12 |
| B negative when !A | cell_rise | 0.466527 | 9.66 | 5.23 / 8.34 | 5.07 / 7.93 | 5.24 / 8.35 | 5.23 / 8.34 |
| B negative when !A | cell_rise | 1.5 | 69.6 | 24.14 / 37.25 | 23.80 / 36.67 | 24.15 / 37.26 | 24.13 / 37.26 |
| B positive when A | cell_fall | 0.01 | 0.5 | 2.76 / 2.55 | 1.90 / 1.73 | 2.65 / 2.44 | 2.77 / 2.55 |
| B positive when A | cell_fall | 0.466527 | 9.66 | 8.32 / 7.13 | 7.68 / 6.70 | 8.24 / 7.09 | 8.32 / 7.13 |
| B positive when A | cell_fall | 1.5 | 69.6 | 28.38 / 26.32 | 27.36 / 26.21 | 28.27 / 26.32 | 28.38 / 26.32 |
| B positive when A | cell_rise | 0.01 | 0.5 | 1.91 / 1.91 | 1.37 / 1.37 | 1.79 / 1.80 | 1.91 / 1.91 |
| B positive when A | cell_rise | 0.466527 | 9.66 | 15.54 / 13.37 | 14.98 / 13.00 | 15.43 / 13.27 | 15.54 / 13.37 |
| B positive when A | cell_rise | 1.5 | 69.6 | 45.28 / 40.93 | 43.05 / 39.50 | 45.36 / 40.72 | 45.28 / 40.95 |

## sky130_fd_sc_hdll__xnor2_1

| Arc | Table | Slew (ns) | Load (fF) | coupled | plain | grounded | reduced |
|---|---|---|---|---|---|---|---|
| A negative when !B | cell_fall | 0.01 | 0.5 | 1.40 / 1.26 | 1.18 / 1.07 | 1.39 / 1.25 | 1.40 / 1.26 |
| A negative when !B | cell_fall | 0.466527 | 10.2 | 12.90 / 14.61 | 12.83 / 14.61 | 12.89 / 14.61 | 12.90 / 14.61 |
| A negative when !B | cell_fall | 1.5 | 46 | 41.17 / 46.69 | 41.01 / 46.71 | 41.16 / 46.69 | 41.17 / 46.69 |
| A negative when !B | cell_rise | 0.01 | 0.5 | 1.78 / 2.55 | 1.51 / 2.16 | 1.79 / 2.56 | 1.78 / 2.55 |
| A negative when !B | cell_rise | 0.466527 | 10.2 | 7.02 / 8.30 | 6.77 / 7.94 | 7.01 / 8.34 | 7.02 / 8.30 |
| A negative when !B | cell_rise | 1.5 | 46 | 23.12 / 27.16 | 22.77 / 26.67 | 23.13 / 27.16 | 23.13 / 27.14 |
| A positive when B | cell_fall | 0.01 | 0.5 | 2.72 / 2.25 | 2.07 / 1.74 | 2.69 / 2.22 | 2.72 / 2.25 |
| A positive when B | cell_fall | 0.466527 | 10.2 | 7.17 / 6.18 | 6.65 / 5.94 | 7.14 / 6.15 | 7.18 / 6.17 |
| A positive when B | cell_fall | 1.5 | 46 | 19.99 / 19.57 | 19.04 / 19.53 | 19.96 / 19.53 | 20.00 / 19.56 |
| A positive when B | cell_rise | 0.01 | 0.5 | 2.14 / 1.62 | 1.57 / 1.21 | 2.11 / 1.59 | 2.14 / 1.62 |
| A positive when B | cell_rise | 0.466527 | 10.2 | 12.63 / 13.59 | 12.48 / 13.53 | 12.61 / 13.59 | 12.61 / 13.61 |
| A positive when B | cell_rise | 1.5 | 46 | 37.75 / 40.82 | 36.87 / 40.21 | 37.73 / 40.84 | 37.74 / 40.83 |
| B negative when !A | cell_fall | 0.01 | 0.5 | 1.07 / 1.21 | 0.92 / 1.01 | 1.08 / 1.18 | 1.07 / 1.21 |
| B negative when !A | cell_fall | 0.466527 | 10.2 | 14.51 / 18.69 | 14.45 / 18.65 | 14.50 / 18.67 | 14.51 / 18.69 |
| B negative when !A | cell_fall | 1.5 | 46 | 46.56 / 59.86 | 46.52 / 59.87 | 46.53 / 59.85 | 46.56 / 59.86 |
| B negative when !A | cell_rise | 0.01 | 0.5 | 1.67 / 2.56 | 1.42 / 2.15 | 1.68 / 2.55 | 1.67 / 2.56 |
| B negative when !A | cell_rise | 0.466527 | 10.2 | 6.66 / 8.65 | 6.37 / 8.21 | 6.66 / 8.65 | 6.66 / 8.64 |
| B negative when !A | cell_rise | 1.5 | 46 | 22.78 / 28.67 | 22.35 / 28.10 | 22.78 / 28.67 | 22.78 / 28.67 |
| B positive when A | cell_fall | 0.01 | 0.5 | 2.45 / 3.01 | 1.63 / 2.05 | 2.32 / 2.84 | 2.45 / 3.01 |
| B positive when A | cell_fall | 0.466527 | 10.2 | 5.82 / 7.44 | 5.15 / 6.85 | 5.72 / 7.32 | 5.82 / 7.44 |
| B positive when A | cell_fall | 1.5 | 46 | 16.20 / 21.10 | 15.27 / 20.58 | 16.10 / 21.02 | 16.20 / 21.10 |
| B positive when A | cell_rise | 0.01 | 0.5 | 2.37 / 1.78 | 1.72 / 1.25 | 2.25 / 1.65 | 2.37 / 1.78 |
| B positive when A | cell_rise | 0.466527 | 10.2 | 17.29 / 14.06 | 16.51 / 13.76 | 17.14 / 13.93 | 17.29 / 14.06 |
| B positive when A | cell_rise | 1.5 | 46 | 52.30 / 42.26 | 49.70 / 40.99 | 52.02 / 42.09 | 52.30 / 42.26 |

