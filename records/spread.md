# Mismatch spread of the model's phase

Relative phase of S21 at 24 GHz (against code 0 of the same sample) for fixed-seed mismatch samples at tt,
from `make spread`. Each sample draws the control chain (VCTL per code) and the extracted varactor array
(node admittances at each code's own VCTL and levels), and the model cascades the line. The phase error
is against the nominal run of the same bench. Rows are in `records/spread.csv`.

Made by `make spread` on 2026-12-24T17:53Z, exit status 0.

- nominal: `signoff sim -j 1 records/model_runs.toml model_spread --corner tt --out build/records/spread_nominal`, exit 0
- samples: `signoff sim -j 7 records/model_runs.toml model_spread --corner tt --samples 20 --out build/records/spread_samples`, exit 0
- samples read: 20 of 20

| Code | Nominal phase (deg) | Sigma of phase error (deg) | Worst phase error (deg) | Sigma of VCTL (mV) |
|---|---|---|---|---|
| 0 | 0.0 | 0.00 | 0.00 | 16.99 |
| 1 | 3.7 | 1.11 | 2.14 | 16.60 |
| 2 | 9.0 | 2.15 | 3.85 | 16.24 |
| 3 | 15.7 | 2.88 | -5.29 | 16.09 |
| 4 | 23.1 | 3.17 | -6.44 | 15.99 |
| 5 | 30.6 | 3.10 | -6.69 | 15.84 |
| 6 | 37.9 | 2.97 | -6.50 | 15.72 |
| 7 | 45.0 | 2.99 | -6.29 | 15.63 |
| 8 | 52.3 | 3.27 | -6.47 | 15.63 |
| 9 | 60.0 | 3.59 | -6.90 | 15.51 |
| 10 | 68.2 | 3.82 | -7.57 | 15.46 |
| 11 | 76.6 | 3.79 | -7.85 | 15.38 |
| 12 | 84.9 | 3.58 | -7.71 | 15.37 |
| 13 | 92.7 | 3.33 | -7.27 | 15.31 |
| 14 | 100.2 | 3.25 | -6.78 | 15.31 |
| 15 | 107.7 | 3.42 | -6.80 | 15.34 |
| 16 | 115.5 | 3.71 | -7.21 | 15.32 |
| 17 | 123.7 | 3.95 | -7.80 | 15.31 |
| 18 | 132.2 | 3.99 | -8.20 | 15.31 |
| 19 | 140.6 | 3.79 | -8.16 | 15.28 |
| 20 | 148.6 | 3.55 | -7.77 | 15.30 |
| 21 | 156.3 | 3.37 | -7.24 | 15.26 |
| 22 | 163.7 | 3.42 | -7.07 | 15.27 |
| 23 | 171.3 | 3.63 | -7.21 | 15.29 |
| 24 | 179.3 | 3.80 | -7.64 | 15.25 |
| 25 | 187.4 | 3.79 | -8.10 | 15.29 |
| 26 | 195.4 | 3.48 | -8.02 | 15.28 |
| 27 | 202.9 | 2.96 | -7.46 | 15.29 |
| 28 | 209.5 | 2.36 | -6.48 | 15.35 |
| 29 | 215.2 | 1.77 | -5.37 | 15.39 |
| 30 | 220.1 | 1.25 | -4.25 | 15.43 |
| 31 | 224.4 | 0.87 | -3.20 | 15.41 |

Largest sigma over the codes: 3.99 deg. Worst error of any sample and code: 8.20 deg.
