# Mismatch spread of the model's phase

Relative phase of S21 at 24 GHz (against code 0 of the same sample) for fixed-seed mismatch samples at tt,
from `make spread`. Each sample draws the control chain (VCTL per code) and the extracted varactor array
(node admittances at each code's own VCTL and levels), and the model cascades the line. The phase error
is against the nominal run of the same bench. Rows are in `records/spread.csv`.

Made by `make spread` on 2026-12-23T10:31Z, exit status 0.

- nominal: `signoff sim -j 1 records/model_runs.toml model_spread --corner tt --out build/records/spread_nominal`, exit 0
- samples: `signoff sim -j 2 records/model_runs.toml model_spread --corner tt --samples 20 --out build/records/spread_samples`, exit 0
- samples read: 20 of 20

| Code | Nominal phase (deg) | Sigma of phase error (deg) | Worst phase error (deg) | Sigma of VCTL (mV) |
|---|---|---|---|---|
| 0 | 0.0 | 0.00 | 0.00 | 13.68 |
| 1 | 2.4 | 0.69 | 1.54 | 13.26 |
| 2 | 6.1 | 1.52 | 3.22 | 12.96 |
| 3 | 11.1 | 2.36 | 4.67 | 12.74 |
| 4 | 17.4 | 3.01 | -6.44 | 12.53 |
| 5 | 24.4 | 3.38 | -7.70 | 12.42 |
| 6 | 31.7 | 3.44 | -8.16 | 12.31 |
| 7 | 38.9 | 3.33 | -8.02 | 12.21 |
| 8 | 45.8 | 3.21 | -7.70 | 12.13 |
| 9 | 52.6 | 3.22 | -7.35 | 12.01 |
| 10 | 59.6 | 3.40 | -7.48 | 11.93 |
| 11 | 67.1 | 3.68 | -7.92 | 11.90 |
| 12 | 75.0 | 3.89 | -8.39 | 11.83 |
| 13 | 83.2 | 3.95 | -8.71 | 11.82 |
| 14 | 91.2 | 3.78 | -8.47 | 11.70 |
| 15 | 99.0 | 3.57 | -8.08 | 11.69 |
| 16 | 106.3 | 3.37 | -7.55 | 11.63 |
| 17 | 113.4 | 3.32 | -7.26 | 11.59 |
| 18 | 120.5 | 3.46 | -7.36 | 11.57 |
| 19 | 128.0 | 3.69 | -7.74 | 11.54 |
| 20 | 135.9 | 3.92 | -8.30 | 11.53 |
| 21 | 144.0 | 4.00 | -8.68 | 11.51 |
| 22 | 152.1 | 3.90 | -8.74 | 11.50 |
| 23 | 159.9 | 3.67 | -8.39 | 11.47 |
| 24 | 167.2 | 3.47 | -7.88 | 11.53 |
| 25 | 174.3 | 3.38 | -7.51 | 11.56 |
| 26 | 181.4 | 3.40 | -7.27 | 11.51 |
| 27 | 188.7 | 3.54 | -7.32 | 11.44 |
| 28 | 196.3 | 3.70 | -7.66 | 11.43 |
| 29 | 204.1 | 3.74 | -7.91 | 11.44 |
| 30 | 211.9 | 3.58 | -7.83 | 11.48 |
| 31 | 219.2 | 3.21 | -7.25 | 11.45 |

Largest sigma over the codes: 4.00 deg. Worst error of any sample and code: 8.74 deg.
