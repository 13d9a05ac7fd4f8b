<!-- written by make datasheet (doc/make_datasheet.py) from recorded runs; do not edit -->
# TAMPS datasheet

## Design
TAMPS is a hard phase-shifter macro for one element of a K-band phased-array radio on IHP SG13G2. A 5-bit code sets the bias of an eleven-cell tapered tunable transmission line, loaded with sg13_lv MOS varactors, and the line gives 217.4 deg of relative phase at 24 GHz at its worst corner (extracted array, CI run of commit ca9546b). The inductors are lumped, with a Q of 15 at 24 GHz, and sit outside the drawn core.

In normal operation CODE[4:0] selects a tap of an rppd string DAC that is ratiometric to VDD. A two-stage Miller buffer with a varactor replica in its feedback turns the tap voltage into the control voltage VCTL, so that code 0 sits on the onset of the varactors' C(V) rise at every corner. VCTL reaches each of the twelve line nodes through its own rppd resistor. Every bank is split into four groups whose source and drain sit at VSS, VDD/9, 2 VDD/9 and VDD/3, which spreads the summed C(V) over the code range and keeps the phase slope low. A square-law detector on RFOUT drives VDET.

In test mode (TEST = 1) a rail-to-rail-input follower brings VCTL out on ATEST, so that a tester can read the control voltage at DC. ATEST is high impedance when TEST is 0. Each rising edge of TCLK steps the test sequencer to the next code.

In power-down (PD = 1) every bias current is off and VCTL is clamped to VSS, which leaves the line in its low-delay state. The varactor group levels are held by a high-resistance string through power-down, so that a wake settles within 250 ns.

## Pins
| Pin | Direction | Type | Function |
|---|---|---|---|
| RFIN | in/out | RF, 50 ohm | RF port, DC-blocked inside (the line is reciprocal) |
| RFOUT | in/out | RF, 50 ohm | RF port, DC-blocked inside, with the detector tap |
| VDD | supply | 1.08 to 1.32 V | supply of every block, to which the DAC is ratiometric |
| VSS | supply | ground | ground, RF return and substrate |
| CODE[4:0] | in | CMOS | phase code, where 0 gives the least delay and 31 the most |
| PD | in | CMOS | 1 puts the macro in power-down |
| TEST | in | CMOS | 1 enters test mode, with VCTL driven onto ATEST |
| TCLK | in | CMOS | test clock of the sequencer |
| ATEST | out | analog | follower output in test mode and high impedance otherwise (tester load 50 pF and 1 Mohm) |
| VDET | out | analog | detector output, rising with the power at RFOUT (load 1 pF) |

## Electrical characteristics
Every figure below comes from the signoff runs of the CI run of commit ca9546b, at the three corners of the specification (tt is tt at 1.2 V and 27 C, slow_cold is ss at 1.08 V and -20 C with res and cap wcs and fast_hot is ff at 1.32 V and 85 C with res and cap bcs). Rows with mismatch samples give the worst sample. "Extracted array" means that the bench simulated the drawn varactor array's extraction, with the other blocks from their schematics, and n/a marks a corner that the row does not name. The verdict of signoff was PASS on signoff/tamps.toml and PASS on signoff/tamps_var.toml.

| Parameter | Limit | Unit | tt | slow_cold | fast_hot | Source and run | Status |
|---|---|---|---|---|---|---|---|
| Relative phase range of S21 at 24 GHz over codes 0 to 31 | >= 180 | deg | 219.2 | 222.8 | 217.4 | extracted array, CI run of commit ca9546b | met |
| Worst S11 over codes 0 to 31 and 20 to 30 GHz (steps of 0.25 GHz or finer) | <= -10 | dB | -16.46 | -16.25 | -16.63 | extracted array, CI run of commit ca9546b | met |
| Insertion loss at 24 GHz, mean over codes 0 to 31 | <= 12 | dB | 7.346 | 7.413 | 7.472 | extracted array, CI run of commit ca9546b | met |
| Main function: adjacent codes whose phase step at 24 GHz is not positive | <= 0 | - | 0 | 0 | 0 | extracted array, CI run of commit ca9546b | met |
| Main function: phase shift of a 24 GHz tone between codes 0 and 31 in one transient of the whole macro | >= 180 | deg | 219.5 | n/a | n/a | extracted array, CI run of commit ca9546b | met |
| Varactor bias within 5 mV of final 250 ns after power-down is released | <= 5 | mV | 1.08 | 1.512 | 0.5845 | extracted array, CI run of commit ca9546b | met |
| Varactor bias within 5 mV of final 250 ns after a full-scale code step, up or down | <= 5 | mV | 0.9133 | 1.415 | 0.509 | extracted array, CI run of commit ca9546b | met |
| Phase margin of the control buffer's loop with its varactor-line load | >= 45 | deg | 73.52 | 73.14 | 73.13 | extracted array, CI run of commit ca9546b | met |
| Reference current 150 ns after a slow or fast supply ramp or a power-down release (nominal 10 uA) | >= 5 | uA | 10.84 | 7.266 | 16.67 | extracted array, CI run of commit ca9546b | met |
| Supply power in normal operation, test mode off | <= 0.6 | mW | 0.3182 | n/a | n/a | extracted array, CI run of commit ca9546b | met |
| Supply current in power-down, taken from a transient | <= 5 | uA | n/a | n/a | 2.335 | extracted array, CI run of commit ca9546b | met |
| Largest \|ATEST - control node\| over codes 0 to 31, untrimmed, each mismatch sample (worst of 10 mismatch samples) | <= 20 | mV | 5.507 | 5.33 | 10.76 | schematic, CI run of commit ca9546b | met |
| Phase margin of the test follower's loop with the tester load | >= 45 | deg | 75.23 | 79.96 | 68.78 | schematic, CI run of commit ca9546b | met |
| Failed checks of the sequencer's self-checking bench | <= 0 | - | 0 | n/a | n/a | Icarus, CI run of commit ca9546b | met |
| Outputs of the sequencer that are unknown after reset | <= 0 | - | 0 | n/a | n/a | Icarus, CI run of commit ca9546b | met |
| Routing and DRC violations of the sequencer's routed layout from the kit's stock flow | <= 0 | - | 0 | n/a | n/a | OpenROAD, CI run of commit ca9546b | met |
| Worst setup or hold slack of the routed sequencer at the slow corner, 5% derate | >= 0 | ns | 0.603 | n/a | n/a | OpenROAD, CI run of commit ca9546b | met |
| Worst setup or hold slack of the routed sequencer at the fast corner, 5% derate | >= 0 | ns | 0.134 | n/a | n/a | OpenROAD, CI run of commit ca9546b | met |
| Largest difference of relative phase at 24 GHz between the model and the transistors over codes 0 to 31 | <= 5 | deg | 0.2252 | 0.1891 | 0.2525 | model, CI run of commit ca9546b | met |
| Input P1dB at 24 GHz in the worst phase state | >= 0 | dBm | 12 | n/a | n/a | extracted array, CI run of commit ca9546b | met (stretch row) |
| Detector output steps that are not rising, over 1 dB input steps across a 12 dB range | <= 0 | - | 0 | 0 | 0 | schematic, CI run of commit ca9546b | met (stretch row) |
| Steepest phase slope at 24 GHz between adjacent codes, so that 5 mV of settling error stays under 3 deg | <= 0.6 | deg/mV | 0.4514 | 0.5203 | 0.4026 | extracted array, CI run of commit ca9546b | met |
| Largest follower error over a DC sweep of its input from 0.1 V to VDD - 0.15 V | <= 20 | mV | 1.486 | 0.9464 | 7.866 | schematic, CI run of commit ca9546b | met |
| DAC switch-tree settling to 1 mV after the code steps that flip most tree levels | <= 20 | ns | 8.75 | 10.05 | 8.15 | schematic, CI run of commit ca9546b | met |
| Smallest DAC output step over the 32 codes | >= 0.5 | mV | 7.513 | 6.733 | 8.294 | schematic, CI run of commit ca9546b | met |
| Reference current 60 ns after power-down is released, as a share of its final value | >= 95 | % | 99.12 | 96.67 | 99.52 | extracted array, CI run of commit ca9546b | met |
| Varactor bank C ratio at 24 GHz between the control chain's code 0 and code 31 | >= 1.85 | - | 1.937 | 1.966 | 1.917 | extracted array, CI run of commit ca9546b | met |
| Phase of S21 at 24 GHz 250 ns after a full-scale code step, against its settled value | <= 3 | deg | 0.3383 | n/a | n/a | extracted array, CI run of commit ca9546b | met |
| VDD - 0.15 V less VCTL at code 31, control chain with the varactor array as load, each mismatch sample (worst of 10 mismatch samples) | >= 0 | mV | n/a | 7.515 | n/a | extracted array, CI run of commit ca9546b | met |
| Largest error of a VCTL step over codes 0 to 31 against the end-point LSB, control chain at transistor level | <= 0.5 | LSB | 0.1034 | 0.09522 | 0.1121 | model, CI run of commit ca9546b | met |
| Lowest Q at 24 GHz of the N0 bank over the control range, on the extracted array | >= 7 | - | 11.39 | 11.14 | 11.27 | extracted array, CI run of commit ca9546b | met |

The benches print further figures that no row holds to a limit. They come from the same runs, and n/a marks a corner at which the bench does not run.

| Figure | Unit | tt | slow_cold | fast_hot | Source and run |
|---|---|---|---|---|---|
| VCTL at code 0 | V | 0.2872 | 0.3837 | 0.1852 | extracted array, CI run of commit ca9546b |
| VCTL at code 31 | V | 0.8586 | 0.8921 | 0.8175 | extracted array, CI run of commit ca9546b |
| Error of VSL, VSM and VSH 250 ns after a wake or a full-scale step | mV | 0.9521 | 1.327 | 0.5139 | extracted array, CI run of commit ca9546b |
| Supply power in normal operation, test mode off | mW | 0.3182 | n/a | 0.5144 | extracted array, CI run of commit ca9546b |
| Supply current in power-down | uA | 1.285 | n/a | 2.335 | extracted array, CI run of commit ca9546b |
| N0 bank capacitance at 24 GHz, code 0 | fF | 49.81 | 48.85 | 50.75 | extracted array, CI run of commit ca9546b |
| N0 bank capacitance at 24 GHz, code 31 | fF | 96.46 | 96.05 | 97.28 | extracted array, CI run of commit ca9546b |
| N0 bank Q at 24 GHz, code 0 | - | 19.18 | 20.41 | 17.57 | extracted array, CI run of commit ca9546b |
| N0 bank Q at 24 GHz, code 31 | - | 11.46 | 11.29 | 11.24 | extracted array, CI run of commit ca9546b |
| Buffer loop unity-gain frequency, code 16 | MHz | 13.33 | 9.996 | 17.43 | extracted array, CI run of commit ca9546b |
| Follower loop unity-gain frequency, 50 pF tester load | kHz | 692.4 | 537.2 | 823 | schematic, CI run of commit ca9546b |
| VDET span over 12 dB of input (-16 to -4 dBm at 24 GHz) | mV | 150.1 | 147.9 | 143.8 | schematic, CI run of commit ca9546b |
| Detector supply current | uA | 29.11 | 15.93 | 51.57 | schematic, CI run of commit ca9546b |

## Model figures
The array-planning model cascades lossy ABCD matrices of the cells with C(V) and loss from the varactor benches at the same corner, and adds the DAC's INL. Its figures come from the model bench of the CI run of commit ca9546b. Where the sparam bench prints the same figure, its value on the extracted array follows in parentheses.

| Figure | Unit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Largest phase difference from the transistors, 24 GHz | deg | 0.2252 | 0.1891 | 0.2525 |
| Phase range at 24 GHz | deg | 219.1 (219.2 extracted) | 222.8 (222.8 extracted) | 217.2 (217.4 extracted) |
| Insertion loss at 24 GHz, mean over codes | dB | 7.341 (7.346 extracted) | 7.409 (7.413 extracted) | 7.468 (7.472 extracted) |
| Worst S11, 20 to 30 GHz | dB | -16.46 (-16.46 extracted) | -16.24 (-16.25 extracted) | -16.63 (-16.63 extracted) |
| DAC integral nonlinearity, largest | LSB | 0.4081 | 0.4016 | 0.4129 |
| Phase jitter, largest over codes (estimate from .noise) | mdeg | 150.1 | 163.7 | 140.3 |

## Code-to-phase table
The phase is the lag of S21 at 24 GHz relative to code 0, and the loss is -|S21| in dB, both from the sparam bench on the extracted array in the CI run of commit ca9546b.

| Code | tt phase (deg) | tt loss (dB) | slow_cold phase (deg) | slow_cold loss (dB) | fast_hot phase (deg) | fast_hot loss (dB) |
|---|---|---|---|---|---|---|
| 0 | 0.0 | 4.82 | 0.0 | 4.65 | 0.0 | 5.06 |
| 1 | 2.4 | 4.95 | 2.7 | 4.84 | 2.5 | 5.18 |
| 2 | 6.1 | 5.15 | 6.9 | 5.10 | 6.1 | 5.35 |
| 3 | 11.1 | 5.40 | 12.8 | 5.43 | 10.9 | 5.56 |
| 4 | 17.4 | 5.66 | 19.9 | 5.75 | 16.9 | 5.79 |
| 5 | 24.4 | 5.90 | 27.7 | 6.01 | 23.5 | 6.00 |
| 6 | 31.7 | 6.09 | 35.4 | 6.19 | 30.4 | 6.18 |
| 7 | 38.9 | 6.23 | 42.6 | 6.30 | 37.4 | 6.33 |
| 8 | 45.8 | 6.35 | 49.4 | 6.40 | 44.2 | 6.45 |
| 9 | 52.6 | 6.48 | 56.1 | 6.53 | 51.0 | 6.58 |
| 10 | 59.6 | 6.62 | 63.2 | 6.70 | 58.0 | 6.73 |
| 11 | 67.1 | 6.80 | 70.9 | 6.91 | 65.4 | 6.90 |
| 12 | 75.0 | 7.00 | 79.2 | 7.13 | 73.2 | 7.08 |
| 13 | 83.2 | 7.17 | 87.6 | 7.31 | 81.1 | 7.25 |
| 14 | 91.2 | 7.31 | 95.8 | 7.43 | 89.0 | 7.39 |
| 15 | 99.0 | 7.41 | 103.3 | 7.51 | 96.7 | 7.50 |
| 16 | 106.3 | 7.50 | 110.4 | 7.57 | 104.1 | 7.61 |
| 17 | 113.4 | 7.60 | 117.2 | 7.65 | 111.3 | 7.71 |
| 18 | 120.5 | 7.72 | 124.2 | 7.79 | 118.6 | 7.84 |
| 19 | 128.0 | 7.88 | 131.8 | 7.97 | 126.1 | 7.99 |
| 20 | 135.9 | 8.05 | 139.9 | 8.18 | 133.9 | 8.16 |
| 21 | 144.0 | 8.22 | 148.3 | 8.35 | 142.0 | 8.32 |
| 22 | 152.1 | 8.36 | 156.4 | 8.48 | 150.0 | 8.47 |
| 23 | 159.9 | 8.47 | 164.0 | 8.55 | 157.8 | 8.59 |
| 24 | 167.3 | 8.55 | 171.1 | 8.61 | 165.2 | 8.69 |
| 25 | 174.4 | 8.64 | 177.9 | 8.68 | 172.5 | 8.79 |
| 26 | 181.4 | 8.75 | 184.7 | 8.80 | 179.7 | 8.91 |
| 27 | 188.7 | 8.90 | 192.0 | 8.96 | 187.1 | 9.06 |
| 28 | 196.3 | 9.06 | 199.7 | 9.15 | 194.7 | 9.21 |
| 29 | 204.2 | 9.22 | 207.8 | 9.33 | 202.5 | 9.37 |
| 30 | 211.9 | 9.35 | 215.6 | 9.45 | 210.1 | 9.50 |
| 31 | 219.2 | 9.44 | 222.8 | 9.50 | 217.4 | 9.59 |

![S21 phase against code](datasheet_phase.png)

![S21 and S11 against frequency](datasheet_sparam.png)

## Area
The drawn varactor array measures 460.6 um by 170.2 um (78376 um2) in the tamps_var run of the CI run of commit ca9546b, with 700 fingers. The line has m = 4 tapered cells from each port and k_max = 2.20. An untapered line of equal phase at 24 GHz has eleven cells of 270 pH and, sized by the same model/taper.py rules, 440 fingers, which we place at the drawn array's finger density.

The inductors' footprint is an estimate. Each inductor is taken as a square spiral on TopMetal2 of 2 turns, 6 um wide with 2 um spacing, sized by the modified Wheeler formula of "Simple Accurate Expressions for Planar Spiral Inductances" (K1 = 2.34, K2 = 2.75), with a 20 um keep-out on every side. Routing between the inductors and the array is not counted.

| Inductance (pH) | Outer side (um) | Footprint with keep-out (um2) |
|---|---|---|
| 270 | 57 | 9476 |
| 222 | 52 | 8464 |
| 182 | 47 | 7628 |
| 149 | 43 | 6940 |
| 123 | 40 | 6394 |

| Item | Tapered (this design) | Untapered, equal phase | Ratio |
|---|---|---|---|
| Summed inductance (pH) | 2015 | 2969 | 0.68 |
| Varactor fingers | 700 | 440 | 1.59 |
| Varactor array (um2) | 78376 | 49265 (estimate) | 1.59 |
| Eleven inductors (um2, estimate) | 84199 | 104221 | 0.81 |
| Total (um2, estimate) | 162575 | 153486 | 1.06 |

With these estimates the tapered line takes 1.06 times the area of the untapered one. Its inductors take 0.81 times the area, but its varactor array is 1.59 times larger, because the middle cells carry more capacitance.

The routed sequencer from the kit's stock flow (flow bench, CI run of commit ca9546b) has a die of 10378 um2 and a core of 4257 um2, left out of both totals.

![tamps_var layout](tamps_var_layout.png)

## Phase jitter and mismatch
ngspice has no periodic noise analysis, so the phase jitter is an estimate: the model turns the control node's noise from .noise into phase, per code, in the model bench of the CI run of commit ca9546b. The mismatch spread of phase error over 20 samples comes from records/spread.csv, written by `make spread` of 2026-12-23T10:31Z.

| Code | Jitter tt (mdeg) | Jitter slow_cold (mdeg) | Jitter fast_hot (mdeg) | Mismatch error mean (deg) | sigma (deg) | worst (deg) |
|---|---|---|---|---|---|---|
| 0 | 34.36 | 39.51 | 34.31 | 0.00 | 0.00 | 0.00 |
| 1 | 55.23 | 67.43 | 52.88 | 0.11 | 0.69 | 1.54 |
| 2 | 79.40 | 98.52 | 73.87 | 0.21 | 1.52 | 3.22 |
| 3 | 104.91 | 126.00 | 95.63 | 0.24 | 2.36 | 4.67 |
| 4 | 124.97 | 147.42 | 111.58 | 0.17 | 3.01 | -6.44 |
| 5 | 133.31 | 153.07 | 120.11 | 0.08 | 3.38 | -7.70 |
| 6 | 133.20 | 143.81 | 122.03 | 0.00 | 3.44 | -8.16 |
| 7 | 128.58 | 134.06 | 118.98 | -0.01 | 3.33 | -8.02 |
| 8 | 123.06 | 129.38 | 116.97 | 0.05 | 3.21 | -7.70 |
| 9 | 124.70 | 131.56 | 118.43 | 0.17 | 3.22 | -7.35 |
| 10 | 131.28 | 141.24 | 123.45 | 0.29 | 3.40 | -7.48 |
| 11 | 139.26 | 156.40 | 130.78 | 0.36 | 3.68 | -7.92 |
| 12 | 147.29 | 163.66 | 135.75 | 0.37 | 3.89 | -8.39 |
| 13 | 148.91 | 160.61 | 137.61 | 0.32 | 3.95 | -8.71 |
| 14 | 143.64 | 151.98 | 135.09 | 0.27 | 3.78 | -8.47 |
| 15 | 136.97 | 142.33 | 129.73 | 0.26 | 3.57 | -8.08 |
| 16 | 130.80 | 133.28 | 125.93 | 0.31 | 3.37 | -7.55 |
| 17 | 128.98 | 133.38 | 124.76 | 0.40 | 3.32 | -7.26 |
| 18 | 133.61 | 143.27 | 127.77 | 0.52 | 3.46 | -7.36 |
| 19 | 141.23 | 154.67 | 133.52 | 0.59 | 3.69 | -7.74 |
| 20 | 147.06 | 160.91 | 138.04 | 0.61 | 3.92 | -8.30 |
| 21 | 150.06 | 161.89 | 140.33 | 0.57 | 4.00 | -8.68 |
| 22 | 147.15 | 156.42 | 138.23 | 0.51 | 3.90 | -8.74 |
| 23 | 139.24 | 144.60 | 133.04 | 0.47 | 3.67 | -8.39 |
| 24 | 133.16 | 134.97 | 128.65 | 0.49 | 3.47 | -7.88 |
| 25 | 130.37 | 134.19 | 126.14 | 0.55 | 3.38 | -7.51 |
| 26 | 131.99 | 140.70 | 127.59 | 0.63 | 3.40 | -7.27 |
| 27 | 138.52 | 148.66 | 131.92 | 0.73 | 3.54 | -7.32 |
| 28 | 144.83 | 157.23 | 135.40 | 0.77 | 3.70 | -7.66 |
| 29 | 145.81 | 160.15 | 136.74 | 0.71 | 3.74 | -7.91 |
| 30 | 141.41 | 152.29 | 132.42 | 0.60 | 3.58 | -7.83 |
| 31 | 131.29 | 135.54 | 123.13 | 0.47 | 3.21 | -7.25 |

## Phase against supply
The DAC is ratiometric to VDD, so VCTL and the phase move with the supply at a fixed code. The table gives the slope of the S21 phase lag at 24 GHz against VDD, fitted over the supplies of the model's sweep (records/sweep.csv, written by `make sweep` of 2026-12-23T10:10Z) for processes tt. A positive slope means more delay at a higher supply.

| Code | tt, 27 C (deg/V) | Least (deg/V) | Greatest (deg/V) |
|---|---|---|---|
| 0 | 4.6 | 4.6 (tt, 27 C) | 4.6 (tt, 27 C) |
| 8 | 58.3 | 58.3 (tt, 27 C) | 58.3 (tt, 27 C) |
| 16 | 70.5 | 70.5 (tt, 27 C) | 70.5 (tt, 27 C) |
| 24 | 75.4 | 75.4 (tt, 27 C) | 75.4 (tt, 27 C) |
| 31 | 79.6 | 79.6 (tt, 27 C) | 79.6 (tt, 27 C) |

## Settling
The plots show VCTL after a wake from power-down to code 31 and after a step from code 0 to 31, from the settle bench on the extracted array in the CI run of commit ca9546b. The lower plots give VCTL's distance from its value 1 us after the event, and the dashed line marks 250 ns, where the settle rows read every group's bias.

![VCTL after a wake and a step](datasheet_settle.png)
