# Model sweep over codes, frequency and corners

The model's S-parameters of the extracted array for codes 0 to 31 from 20 to 30 GHz in 0.25 GHz steps,
from `make sweep`. Each condition is one run of the `model_sweep` bench of `records/model_runs.toml`,
which simulates the control chain and the varactor array at that condition and cascades the line.
No transistor run of the whole macro is made here. The rows are in `records/sweep.csv`, with the phase
of S21 unwrapped over the codes at each frequency.

Made by `make sweep-runs, then python3 -m model.records sweep (the collector of make sweep)` on 2026-12-23T10:10Z, exit status 0.

| Run | Process | Temp (C) | VDD (V) | Status | Phase range at 24 GHz (deg) | Worst S11 (dB) | Mean IL at 24 GHz (dB) |
|---|---|---|---|---|---|---|---|
| tt_m20c | tt | -20 | 1.2 | passed | 232.1 | -16.66 | 7.61 |
| tt_27c | tt | 27 | 1.2 | passed | 219.1 | -16.46 | 7.34 |
| tt_85c | tt | 85 | 1.2 | passed | 202.0 | -16.40 | 7.14 |
| ss_m20c | ss | -20 | 1.08 | passed | 222.8 | -16.24 | 7.41 |
| ss_27c | ss | 27 | 1.08 | passed | 207.7 | -16.09 | 7.12 |
| ss_85c | ss | 85 | 1.08 | passed | 189.4 | -16.06 | 6.89 |
| ff_m20c | ff | -20 | 1.32 | passed | 242.6 | -16.94 | 7.90 |
| ff_27c | ff | 27 | 1.32 | passed | 232.5 | -16.75 | 7.65 |
| ff_85c | ff | 85 | 1.32 | passed | 217.2 | -16.63 | 7.47 |
| tt_27c_108v | tt | 27 | 1.08 | passed | 209.2 | -16.41 | 7.26 |
| tt_27c_132v | tt | 27 | 1.32 | passed | 227.2 | -16.53 | 7.41 |

Commands and exit status of each run:

- tt_m20c: `signoff sim -j 1 records/model_runs.toml model_sweep --corner tt --at temp=-20 --out build/records/sweep_tt_m20c` (2026-12-23T09:47Z), exit 0
- tt_27c: `signoff sim -j 1 records/model_runs.toml model_sweep --corner tt --out build/records/sweep_tt_27c` (2026-12-23T09:49Z), exit 0
- tt_85c: `signoff sim -j 1 records/model_runs.toml model_sweep --corner tt --at temp=85 --out build/records/sweep_tt_85c` (2026-12-23T09:51Z), exit 0
- ss_m20c: `signoff sim -j 1 records/model_runs.toml model_sweep --corner slow_cold --out build/records/sweep_ss_m20c` (2026-12-23T09:53Z), exit 0
- ss_27c: `signoff sim -j 1 records/model_runs.toml model_sweep --corner slow_cold --at temp=27 --out build/records/sweep_ss_27c` (2026-12-23T09:55Z), exit 0
- ss_85c: `signoff sim -j 1 records/model_runs.toml model_sweep --corner slow_cold --at temp=85 --out build/records/sweep_ss_85c` (2026-12-23T09:56Z), exit 0
- ff_m20c: `signoff sim -j 1 records/model_runs.toml model_sweep --corner fast_hot --at temp=-20 --out build/records/sweep_ff_m20c` (2026-12-23T09:58Z), exit 0
- ff_27c: `signoff sim -j 1 records/model_runs.toml model_sweep --corner fast_hot --at temp=27 --out build/records/sweep_ff_27c` (2026-12-23T10:00Z), exit 0
- ff_85c: `signoff sim -j 1 records/model_runs.toml model_sweep --corner fast_hot --out build/records/sweep_ff_85c` (2026-12-23T10:02Z), exit 0
- tt_27c_108v: `signoff sim -j 1 records/model_runs.toml model_sweep --corner tt --at vdd=1.08 --out build/records/sweep_tt_27c_108v` (2026-12-23T10:04Z), exit 0
- tt_27c_132v: `signoff sim -j 1 records/model_runs.toml model_sweep --corner tt --at vdd=1.32 --out build/records/sweep_tt_27c_132v` (2026-12-23T10:06Z), exit 0

## Phase against supply

Change of the S21 angle at 24 GHz and fixed code between the tt runs at 27 C with 1.08 V and 1.32 V, divided by 0.24 V (negative is more delay). The DAC is ratiometric to VDD, so VCTL and the levels move with the supply.

| Code | S21 angle change (deg/V) |
|---|---|
| 0 | -4.6 |
| 16 | -70.5 |
| 31 | -79.6 |
