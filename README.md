# TAMPS

TAMPS is a hard phase-shifter macro for one element of a K-band phased-array radio on IHP SG13G2. A 5-bit code sets
the bias of an eleven-cell tapered tunable transmission line loaded with sg13_lv MOS varactors, and the line gives
more than 180 deg of relative phase at 24 GHz. The control chain is an rppd string DAC and a two-stage Miller buffer.
For production test, a mux and a rail-to-rail-input follower bring the control voltage out to a pin that a tester
reads at DC, and a square-law detector reports the output power.

```
 CODE[4:0] ─┐ kit cells ┌──────────┐ VDAC ┌──────────┐ VCTL ─┬─ R_b x12 ─┐  line nodes N0..N11
 TEST ──────┤ (enables, ┤ tamps_dac├──────┤ tamps_buf├───────┤           │
 PD ────────┘  levels)  │ rppd str.│      │ Miller + │       └─► tamps_atest ─► ATEST (test mode)
                        └──────────┘      │ replica  │                ▲
        tamps_bias: IB_BUF, IB_DET, IB_ATEST, VSH, VSM                │
 RFIN ─┤C_dc├─ N0 ─L1─ N1 ─L2─ … ─L11─ N11 ─┤C_dc├─┬─ RFOUT           │
              ═╧═ split varactor banks ═╧═          └─ tamps_det ─ VDET ┘
```

## How it works
The line is eleven pi cells (C-L-C), so it has twelve shunt nodes. The end cells are matched to 50 ohm at 24 GHz
with an electrical length of 54.5 deg (270 pH, 68 fF). Toward the middle, each of the first four cells from either
port has its inductance divided and its capacitance multiplied by 2.2^(1/4) = 1.218. This keeps the electrical
length of every cell while the impedance steps down to 50/2.2 ohm in the middle three cells. We picked m = 4 and
k_max = 2.2 from the small-reflections analysis of the tapered-line paper ("A 16.5-31 GHz Area-Efficient Tapered
Tunable Transmission Line Phase Shifter", Sections III and IV) in `model/taper.py`. The 2.2 is the largest factor
whose partial reflection stays within its bound (52), and m = 4 gives the lowest area-loss figure (55) whose full
cascade keeps S11 below -16 dB. The summed inductance is 68% of an untapered line of equal phase.

Each node carries whole 2 um x 0.19 um varactor fingers in the kit's RF mode (the non-quasi-static channel with gate
and substrate resistance), 598 fingers in all. The gate is the line node and sits at VCTL through a 24 kohm rppd
R_b. One third of each bank has source and drain on VSS, one third on VSM (VDD x 5/36) and one third on VSH
(VDD x 10/36), each raised group behind a local cmim bypass. The two levels come from the bias block: a 1.2 Mohm
rppd string holds them through power-down, and a 30 kohm string of the same ratio is switched in during normal
operation, so that the charge a code step couples into their bypass is gone within about 250 ns. The three groups reach their C(V) rise at three
different VCTL levels, so the summed C(V) is spread and the steepest phase slope stays below 0.6 deg/mV. The inductors
are lumped models (`spice/tamps_ind.spice`, Q of 15 at 24 GHz) and sit outside the drawn core.

The DAC is a 32-tap rppd string ratiometric to VDD (VDAC from VDD x 6/155 to VDD x 37/155) with a five-level NMOS
tree. The buffer is non-inverting with its inputs at 0.04 to 0.29 V, inside the range of its PMOS pair at every
corner. A replica of the varactor device (sg13_lv_nmos of the same 0.19 um gate length), run as a source follower
inside the feedback, gives VCTL = Vgs(replica) + 2 VDAC, a little more at the top because of the replica's body
effect. This puts code 0 on the onset of the varactor's C(V) rise at every corner (0.29 V at tt), and code 31 about 0.5 V
above it (0.88 V at tt and 0.91 V at slow_cold in the settle bench on the schematic, below VDD - 0.15 V).

In test mode the follower reads VCTL (or VDET) through a matched 1/4 rppd divider into a PMOS-input amplifier whose
feedback divider is a replica of the input one. This avoids the dead zone that complementary pairs have at 1.08 V.

## Ports
| Port | Kind | Function |
|---|---|---|
| RFIN, RFOUT | RF, 50 ohm | DC-blocked inside; the line is reciprocal; RFOUT carries the detector tap |
| VDD, VSS | supply | 1.08 to 1.32 V; VSS is RF ground and substrate |
| CODE[4:0] | CMOS in | phase code; 0 is the least delay |
| PD | CMOS in | 1 = power-down: currents off, VCTL clamped to VSS, VSH and VSM stay up |
| TEST | CMOS in | 1 = test mode: the follower drives ATEST with VCTL |
| TCLK | CMOS in | test sequencer clock (the sequencer is not built yet) |
| ATEST | analog out | follower output, high impedance when TEST = 0; tester load 50 pF and 1 Mohm |
| VDET | analog out | detector output, rises with RFOUT power; load 1 pF |

## Results
Every figure below comes from the schematic: the leaves' xschem netlists with the kit's device models, junction
areas computed by the kit's MOS subcircuit, and estimated wire loads. No block is drawn yet, so nothing is extracted.
The rows that the specification states after extraction are judged on the schematic until the varactor array's
layout exists, and that is listed in `signoff/pending`.

The figures below are from the `signoff run signoff/tamps.toml` of `.ci/run` on a clean clone of this project
(the varactor row from `signoff sim signoff/tamps.toml varactor` at the three corners), all on the schematic.
"Worst" is the worst corner or mismatch sample; slow_cold is ss at 1.08 V and -20 C, fast_hot is ff at 1.32 V
and 85 C.

| Figure | Limit | tt | Worst | Where | Bench |
|---|---|---|---|---|---|
| Phase range at 24 GHz, codes 0 to 31 | >= 180 deg | 233.6 | 232.1 | fast_hot | sparam |
| Worst S11, 20 to 30 GHz, every code | <= -10 dB | -16.55 | -16.39 | slow_cold | sparam |
| Insertion loss at 24 GHz, mean over codes | <= 12 dB | 8.97 | 9.13 | fast_hot | sparam |
| Phase reversals between adjacent codes | 0 | 0 | 0 | every corner | sparam |
| Steepest phase slope (project row) | <= 0.6 deg/mV | 0.503 | 0.601 (missed, pending) | slow_cold | sparam |
| Phase shift, code 0 to 31, whole-macro transient | >= 180 deg | 241.9 | | tt only | system |
| Phase 250 ns after a full-scale step (project row) | <= 3 deg | 0.78 | | tt only | system |
| VCTL error 250 ns after a wake (codes 0 and 31) | <= 5 mV | 0.073 | 1.02 | slow_cold | settle |
| VCTL error 250 ns after a full-scale step | <= 5 mV | 0.137 | 0.186 | slow_cold | settle |
| Buffer loop phase margin | >= 45 deg | 73.8 | 73.4 | fast_hot | buffer_loop |
| Reference current 150 ns after ramp or wake | >= 5 uA | 10.8 | 7.27 | slow_cold | startup |
| Reference 60 ns after wake, share of final (project row) | >= 95% | 99.5 | 96.4 | slow_cold | startup |
| Active power | <= 0.6 mW | 0.272 | | tt only | power |
| Power-down current | <= 5 uA | | 1.85 | fast_hot only | power |
| ATEST - VCTL, every code, 10 mismatch samples | <= 20 mV | | 7.72 | fast_hot sample 6 | testpin |
| Follower loop phase margin, 50 pF tester load | >= 45 deg | | 66.4 | fast_hot | follower_loop |
| Follower error, DC sweep 0.1 V to VDD - 0.15 V (project row) | <= 20 mV | | 6.37 | fast_hot | follower_dc |
| DAC tree settling to 1 mV (project row) | <= 20 ns | | 10.2 | slow_cold | dac_settle |
| Smallest DAC step (project row) | >= 0.5 mV | | 6.91 | slow_cold | dac_settle |
| Varactor bank C ratio (project row) | >= 1.85 | 1.86 | 1.77 (missed, pending) | fast_hot | varactor |
| Input P1dB at 24 GHz, code 31 (stretch) | >= 0 dBm | >= 12 | | tt only | p1db |
| Detector steps not rising over 12 dB (stretch) | 0 | 0 | 0 | every corner | detector |

The p1db bench found no 1 dB compression up to 12 dBm, the highest level it applies, and prints 12 dBm as that
bound. It drives the line alone, with VCTL from a source through 1 kohm set by a replica, not the whole macro. The
sequencer, the model, the varactor array's layout, the planted faults and the datasheet are not built yet, and
their rows stand in `signoff/pending`.

## Commands
The main job, the whole-macro benches at the typical corner (each prints its figures and the rows they meet):

    make main

The project's tests (the taper model, the S-parameter measurement and the crossings table):

    make test

The corner crossings, outside CI: each block's shortest bench at ss and 85 C, ff at -20 C and 1.08 V, ss at
1.32 V, and ss and ff against the opposite passive corners, on two cores. It takes about three and a half hours,
most of it in the two sparam runs at ss and -20 C, and writes `doc/crossings.md` from the logs:

    make crossings

`make` builds the leaf netlists from the hand-drawn xschem schematics. `.ci/run` installs what it needs, builds, runs
the tests, and then runs the sign-off.

## Sign-off
The project needs `signoff`, the sign-off command installed on the design machines. `signoff run
signoff/tamps.toml` runs every bench at the three corners of the specification (tt; ss at 1.08 V and -20 C; ff at
1.32 V and 85 C), with ten fixed-seed mismatch samples for the test pin, and holds each figure to its row. Only a
last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on `signoff/pending`,
which lists every row not met and every part not built yet with its reason.

## Layout of the repository
| Folder | Contents |
|---|---|
| `xschem/` | leaf cells (tamps_var, tamps_dcblk, tamps_dac, tamps_buf, tamps_bias, tamps_atest, tamps_det) |
| `spice/` | hand-written levels: the inductor, tamps_line, tamps_ctrl and tamps |
| `benches/` | ngspice testbenches and the S-parameter post-processor |
| `model/` | the taper analysis and lossy ABCD cascade |
| `signoff/` | the sign-off configuration, the locked limits and corners, and the pending list |
| `doc/` | design notes and the design review table |
