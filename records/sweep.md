# Model sweep over codes, frequency and corners

The model's S-parameters of the extracted array for codes 0 to 31 from 20 to 30 GHz in 0.25 GHz steps,
from `make sweep`. Each condition is one run of the `model_sweep` bench of `records/model_runs.toml`,
which simulates the control chain and the varactor array at that condition and cascades the line.
No transistor run of the whole macro is made here. The rows are in `records/sweep.csv`, with the phase
of S21 unwrapped over the codes at each frequency.

Made by `make sweep` on 2026-12-25T01:40Z, exit status 0.

| Run | Process | Temp (C) | VDD (V) | Status | Phase range at 24 GHz (deg) | Worst S11 (dB) | Mean IL at 24 GHz (dB) |
|---|---|---|---|---|---|---|---|
| tt_m20c | tt | -20 | 1.2 | passed | 213.0 | -15.40 | 10.40 |
| tt_27c | tt | 27 | 1.2 | passed | 213.2 | -15.39 | 10.36 |
| tt_85c | tt | 85 | 1.2 | passed | 211.5 | -15.42 | 10.39 |
| ss_m20c | ss | -20 | 1.08 | passed | 207.5 | -14.97 | 10.12 |
| ss_27c | ss | 27 | 1.08 | passed | 207.5 | -14.96 | 10.06 |
| ss_85c | ss | 85 | 1.08 | passed | 205.7 | -14.99 | 10.07 |
| ff_m20c | ff | -20 | 1.32 | passed | 219.7 | -15.57 | 10.80 |
| ff_27c | ff | 27 | 1.32 | passed | 219.6 | -15.54 | 10.76 |
| ff_85c | ff | 85 | 1.32 | passed | 217.6 | -15.57 | 10.80 |
| tt_27c_108v | tt | 27 | 1.08 | passed | 206.9 | -15.26 | 10.20 |
| tt_27c_132v | tt | 27 | 1.32 | passed | 217.6 | -15.54 | 10.50 |
| ss_27c_132v | ss | 27 | 1.32 | passed | 216.9 | -15.31 | 10.34 |
| ff_27c_108v | ff | 27 | 1.08 | passed | 208.6 | -15.53 | 10.46 |

Commands and exit status of each run:

- tt_m20c: `signoff sim -j 1 records/model_runs.toml model_sweep --corner tt --at temp=-20 --out build/records/sweep_tt_m20c` (2026-12-25T01:24Z), exit 0
- tt_27c: `signoff sim -j 1 records/model_runs.toml model_sweep --corner tt --out build/records/sweep_tt_27c` (2026-12-25T01:24Z), exit 0
- tt_85c: `signoff sim -j 1 records/model_runs.toml model_sweep --corner tt --at temp=85 --out build/records/sweep_tt_85c` (2026-12-25T01:24Z), exit 0
- ss_m20c: `signoff sim -j 1 records/model_runs.toml model_sweep --corner slow_cold --out build/records/sweep_ss_m20c` (2026-12-25T01:24Z), exit 0
- ss_27c: `signoff sim -j 1 records/model_runs.toml model_sweep --corner slow_cold --at temp=27 --out build/records/sweep_ss_27c` (2026-12-25T01:24Z), exit 0
- ss_85c: `signoff sim -j 1 records/model_runs.toml model_sweep --corner slow_cold --at temp=85 --out build/records/sweep_ss_85c` (2026-12-25T01:24Z), exit 0
- ff_m20c: `signoff sim -j 1 records/model_runs.toml model_sweep --corner fast_hot --at temp=-20 --out build/records/sweep_ff_m20c` (2026-12-25T01:24Z), exit 0
- ff_27c: `signoff sim -j 1 records/model_runs.toml model_sweep --corner fast_hot --at temp=27 --out build/records/sweep_ff_27c` (2026-12-25T01:24Z), exit 0
- ff_85c: `signoff sim -j 1 records/model_runs.toml model_sweep --corner fast_hot --out build/records/sweep_ff_85c` (2026-12-25T01:29Z), exit 0
- tt_27c_108v: `signoff sim -j 1 records/model_runs.toml model_sweep --corner tt --at vdd=1.08 --out build/records/sweep_tt_27c_108v` (2026-12-25T01:29Z), exit 0
- tt_27c_132v: `signoff sim -j 1 records/model_runs.toml model_sweep --corner tt --at vdd=1.32 --out build/records/sweep_tt_27c_132v` (2026-12-25T01:29Z), exit 0
- ss_27c_132v: `signoff sim -j 1 records/model_runs.toml model_sweep --corner slow_cold --at temp=27 --at vdd=1.32 --out build/records/sweep_ss_27c_132v` (2026-12-25T01:29Z), exit 0
- ff_27c_108v: `signoff sim -j 1 records/model_runs.toml model_sweep --corner fast_hot --at temp=27 --at vdd=1.08 --out build/records/sweep_ff_27c_108v` (2026-12-25T01:29Z), exit 0

## Phase against supply

Change of the S21 angle at 24 GHz and fixed code between the tt runs at 27 C with 1.08 V and 1.32 V, divided by 0.24 V (negative is more delay). The DAC is ratiometric to VDD, so VCTL and the levels move with the supply.

| Code | S21 angle change (deg/V) |
|---|---|
| 0 | -14.6 |
| 16 | -58.4 |
| 31 | -59.5 |
