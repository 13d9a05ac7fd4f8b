# Mismatch spread of the model's phase

Relative phase of S21 at 24 GHz (against code 0 of the same sample) for fixed-seed mismatch samples at tt,
from `make spread`. Each sample draws the control chain (VCTL per code) and the extracted varactor array
(node admittances at each code's own VCTL and levels), and the model cascades the line. The phase error
is against the nominal run of the same bench. Rows are in `records/spread.csv`.

Made by `make spread` on 2026-12-25T01:48Z, exit status 0.

- nominal: `signoff sim -j 1 records/model_runs.toml model_spread --corner tt --out build/records/spread_nominal`, exit 0
- samples: `signoff sim -j 3 records/model_runs.toml model_spread --corner tt --samples 20 --out build/records/spread_samples`, exit 0
- samples read: 20 of 20

| Code | Nominal phase (deg) | Sigma of phase error (deg) | Worst phase error (deg) | Sigma of VCTL (mV) |
|---|---|---|---|---|
| 0 | 0.0 | 0.00 | 0.00 | 17.84 |
| 1 | 5.6 | 1.21 | -2.98 | 17.19 |
| 2 | 12.8 | 2.24 | -6.05 | 16.83 |
| 3 | 20.8 | 2.77 | -8.17 | 16.57 |
| 4 | 29.0 | 2.84 | -8.90 | 16.43 |
| 5 | 35.3 | 2.73 | -8.75 | 16.31 |
| 6 | 41.4 | 2.66 | -8.38 | 16.21 |
| 7 | 47.7 | 2.74 | -8.31 | 16.13 |
| 8 | 54.2 | 2.96 | -8.63 | 15.99 |
| 9 | 61.1 | 3.26 | -9.41 | 15.92 |
| 10 | 68.3 | 3.48 | -10.22 | 15.87 |
| 11 | 75.6 | 3.51 | -10.72 | 15.82 |
| 12 | 82.7 | 3.37 | -10.71 | 15.78 |
| 13 | 89.5 | 3.15 | -10.23 | 15.74 |
| 14 | 96.0 | 2.95 | -9.60 | 15.64 |
| 15 | 102.4 | 2.91 | -9.19 | 15.62 |
| 16 | 109.0 | 3.03 | -9.18 | 15.57 |
| 17 | 115.9 | 3.27 | -9.64 | 15.57 |
| 18 | 123.1 | 3.48 | -10.28 | 15.53 |
| 19 | 130.5 | 3.55 | -10.77 | 15.48 |
| 20 | 137.7 | 3.48 | -10.93 | 15.48 |
| 21 | 144.6 | 3.27 | -10.53 | 15.43 |
| 22 | 151.2 | 3.07 | -9.88 | 15.43 |
| 23 | 157.7 | 2.95 | -9.31 | 15.39 |
| 24 | 164.2 | 2.99 | -9.10 | 15.39 |
| 25 | 170.9 | 3.15 | -9.32 | 15.40 |
| 26 | 177.8 | 3.33 | -9.87 | 15.41 |
| 27 | 184.9 | 3.39 | -10.27 | 15.40 |
| 28 | 191.8 | 3.26 | -10.37 | 15.40 |
| 29 | 199.9 | 2.83 | -9.69 | 15.40 |
| 30 | 207.1 | 2.22 | -8.20 | 15.39 |
| 31 | 213.3 | 1.60 | -6.35 | 15.38 |

Largest sigma over the codes: 3.55 deg. Worst error of any sample and code: 10.93 deg.
