<!-- written by make datasheet (doc/make_datasheet.py) from recorded runs; do not edit -->
# TAMPS datasheet

## Design
TAMPS is a hard phase-shifter macro for one element of a K-band phased-array radio on IHP SG13G2. A 5-bit code sets the bias of an eleven-cell tapered tunable transmission line, loaded with sg13_lv MOS varactors, and the line gives 204.1 deg of relative phase at 24 GHz at its worst corner (extracted array, CI run of commit 3c744e0). The inductors are lumped, with a Q of 15 at 24 GHz, and sit outside the drawn core.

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
Every figure below comes from the signoff runs of the CI run of commit 3c744e0, at the four corners of the specification (tt is tt at 1.2 V and 27 C, slow_cold is ss at 1.08 V and -20 C with res and cap wcs, slow_hot is ss at 1.08 V and 85 C with res and cap wcs and fast_hot is ff at 1.32 V and 85 C with res and cap bcs). Rows with mismatch samples give the worst sample. "Extracted array" means that the bench simulated the drawn varactor array's extraction, with the other blocks from their schematics, and n/a marks a corner that the row does not name. The verdict of signoff was PASS on signoff/tamps.toml and PASS on signoff/tamps_var.toml.

| Parameter | Limit | Unit | tt | slow_cold | slow_hot | fast_hot | Source and run | Status |
|---|---|---|---|---|---|---|---|---|
| Relative phase range of S21 at 24 GHz over codes 0 to 31 | >= 180 | deg | 224.4 | 204.1 | 204.7 | 238.8 | extracted array, CI run of commit 3c744e0 | met |
| Worst S11 over codes 0 to 31 and 20 to 30 GHz (steps of 0.25 GHz or finer) | <= -10 | dB | -15.16 | -14.74 | -14.66 | -15.53 | extracted array, CI run of commit 3c744e0 | met |
| Insertion loss at 24 GHz, mean over codes 0 to 31 | <= 12 | dB | 10.32 | 9.751 | 9.607 | 11.36 | extracted array, CI run of commit 3c744e0 | met |
| Main function: adjacent codes whose phase step at 24 GHz is not positive | <= 0 | - | 0 | 0 | 0 | 0 | extracted array, CI run of commit 3c744e0 | met |
| Main function: phase shift of a 24 GHz tone between codes 0 and 31 in one transient of the whole macro | >= 180 | deg | 225.2 | n/a | n/a | n/a | extracted array, CI run of commit 3c744e0 | met |
| Varactor bias within 5 mV of final 250 ns after power-down is released | <= 5 | mV | 1.375 | 1.772 | 2.274 | 0.8718 | extracted array, CI run of commit 3c744e0 | met |
| Varactor bias within 5 mV of final 250 ns after a full-scale code step, up or down | <= 5 | mV | 1.542 | 1.663 | 2.1 | 1.472 | extracted array, CI run of commit 3c744e0 | met |
| Phase margin of the control buffer's loop with its varactor-line load | >= 45 | deg | 75.06 | 73.22 | 75.46 | 77.05 | extracted array, CI run of commit 3c744e0 | met |
| Reference current 150 ns after a slow or fast supply ramp or a power-down release (nominal 10 uA) | >= 5 | uA | 10.84 | 7.266 | 11.2 | 16.67 | extracted array, CI run of commit 3c744e0 | met |
| Supply power in normal operation, test mode off | <= 0.6 | mW | 0.3193 | n/a | n/a | n/a | extracted array, CI run of commit 3c744e0 | met |
| Supply current in power-down, taken from a transient | <= 5 | uA | n/a | n/a | n/a | 2.356 | extracted array, CI run of commit 3c744e0 | met |
| Largest \|ATEST - control node\| over codes 0 to 31, untrimmed, each mismatch sample (worst of 10 mismatch samples) | <= 20 | mV | 5.372 | 4.462 | 6.142 | 8.482 | schematic, CI run of commit 3c744e0 | met |
| Phase margin of the test follower's loop with the tester load | >= 45 | deg | 75.23 | 79.96 | 77.54 | 68.78 | schematic, CI run of commit 3c744e0 | met |
| Failed checks of the sequencer's self-checking bench | <= 0 | - | 0 | n/a | n/a | n/a | Icarus, CI run of commit 3c744e0 | met |
| Outputs of the sequencer that are unknown after reset | <= 0 | - | 0 | n/a | n/a | n/a | Icarus, CI run of commit 3c744e0 | met |
| Routing and DRC violations of the sequencer's routed layout from the kit's stock flow | <= 0 | - | 0 | n/a | n/a | n/a | OpenROAD, CI run of commit 3c744e0 | met |
| Worst setup or hold slack of the routed sequencer at the slow corner, 5% derate | >= 0 | ns | 0.61 | n/a | n/a | n/a | OpenROAD, CI run of commit 3c744e0 | met |
| Worst setup or hold slack of the routed sequencer at the fast corner, 5% derate | >= 0 | ns | 0.137 | n/a | n/a | n/a | OpenROAD, CI run of commit 3c744e0 | met |
| Largest difference of relative phase at 24 GHz between the model and the transistors over codes 0 to 31 | <= 5 | deg | 0.7802 | 0.8435 | 0.601 | 0.7621 | model, CI run of commit 3c744e0 | met |
| Input P1dB at 24 GHz in the worst phase state | >= 0 | dBm | 4 | n/a | n/a | n/a | extracted array, CI run of commit 3c744e0 | met (stretch row) |
| Detector output steps that are not rising, over 1 dB input steps across a 12 dB range | <= 0 | - | 0 | 0 | 0 | 0 | schematic, CI run of commit 3c744e0 | met (stretch row) |
| Steepest phase slope at 24 GHz between adjacent codes, so that 5 mV of settling error stays under 3 deg | <= 0.6 | deg/mV | 0.4176 | 0.4795 | 0.4232 | 0.3725 | extracted array, CI run of commit 3c744e0 | met |
| Largest follower error over a DC sweep of its input from 0.1 V to VDD - 0.15 V | <= 20 | mV | 1.486 | 0.9464 | 2.474 | 7.866 | schematic, CI run of commit 3c744e0 | met |
| DAC switch-tree settling to 1 mV after the code steps that flip most tree levels | <= 20 | ns | 8.75 | 10.05 | 10.05 | 8.15 | schematic, CI run of commit 3c744e0 | met |
| Smallest DAC output step over the 32 codes | >= 0.5 | mV | 7.513 | 6.733 | 6.682 | 8.294 | schematic, CI run of commit 3c744e0 | met |
| Reference current 60 ns after power-down is released, as a share of its final value | >= 95 | % | 99.92 | 99.65 | 99.05 | 99.96 | extracted array, CI run of commit 3c744e0 | met |
| Varactor bank C ratio at 24 GHz between the control chain's code 0 and code 31 | >= 1.85 | - | 1.943 | 1.867 | 1.873 | 1.983 | extracted array, CI run of commit 3c744e0 | met |
| Phase of S21 at 24 GHz 250 ns after a full-scale code step, against its settled value | <= 3 | deg | 0.27 | n/a | n/a | n/a | extracted array, CI run of commit 3c744e0 | met |
| VDD - 0.15 V less VCTL at code 31, control chain with the varactor array as load, each mismatch sample (worst of 10 mismatch samples) | >= 0 | mV | n/a | 20.18 | n/a | n/a | extracted array, CI run of commit 3c744e0 | met |
| Largest error of a VCTL step over codes 0 to 31 against the end-point LSB, control chain at transistor level | <= 0.5 | LSB | 0.08986 | 0.09557 | 0.1215 | 0.07272 | schematic, CI run of commit 3c744e0 | met |
| Lowest Q at 24 GHz of the N0 and N5 banks over the control range, on the RC-extracted array | >= 7 | - | 7.287 | 7.221 | 7.357 | 7.368 | extracted array, CI run of commit 3c744e0 | met |

The benches print further figures, at every corner that they run, beside those that the rows hold to a limit. They come from the same runs, and n/a marks a corner at which the bench does not run.

| Figure | Unit | tt | slow_cold | slow_hot | fast_hot | Source and run |
|---|---|---|---|---|---|---|
| VCTL at code 0 | V | 0.305 | 0.3832 | 0.2862 | 0.2392 | extracted array, CI run of commit 3c744e0 |
| VCTL at code 31 | V | 0.9483 | 0.8899 | 0.8788 | 1.1 | extracted array, CI run of commit 3c744e0 |
| Error of VSL, VSM and VSH 250 ns after a wake or a full-scale step | mV | 1.287 | 1.543 | 1.987 | 1.204 | extracted array, CI run of commit 3c744e0 |
| Supply power in normal operation, test mode off | mW | 0.3193 | n/a | n/a | 0.517 | extracted array, CI run of commit 3c744e0 |
| Supply current in power-down | uA | 1.291 | n/a | n/a | 2.356 | extracted array, CI run of commit 3c744e0 |
| N0 bank capacitance at 24 GHz, code 0 | fF | 54.23 | 52.91 | 52.55 | 56.26 | extracted array, CI run of commit 3c744e0 |
| N0 bank capacitance at 24 GHz, code 31 | fF | 105.4 | 98.78 | 98.44 | 111.5 | extracted array, CI run of commit 3c744e0 |
| N0 bank Q at 24 GHz, code 0 | - | 13.59 | 14.83 | 14.68 | 11.89 | extracted array, CI run of commit 3c744e0 |
| N0 bank Q at 24 GHz, code 31 | - | 7.505 | 7.269 | 7.46 | 7.548 | extracted array, CI run of commit 3c744e0 |
| Buffer loop unity-gain frequency, code 16 | MHz | 11.82 | 9.887 | 8.889 | 12.98 | extracted array, CI run of commit 3c744e0 |
| Follower loop unity-gain frequency, 50 pF tester load | kHz | 692.4 | 537.2 | 543 | 823 | schematic, CI run of commit 3c744e0 |
| VDET span over 12 dB of input (-16 to -4 dBm at 24 GHz) | mV | 149.7 | 147.6 | 142.1 | 143.4 | schematic, CI run of commit 3c744e0 |
| Detector supply current | uA | 29.1 | 15.93 | 26.48 | 51.57 | schematic, CI run of commit 3c744e0 |

## Model figures
The array-planning model cascades lossy ABCD matrices of the cells with C(V) and loss from the varactor benches at the same corner, and adds the DAC's INL. Its figures come from the model bench of the CI run of commit 3c744e0. Where the sparam bench prints the same figure, its value on the extracted array follows in parentheses.

| Figure | Unit | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| Largest phase difference from the transistors, 24 GHz | deg | 0.7802 | 0.8435 | 0.601 | 0.7621 |
| Phase range at 24 GHz | deg | 224.3 (224.4 extracted) | 204 (204.1 extracted) | 204.7 (204.7 extracted) | 238.8 (238.8 extracted) |
| Insertion loss at 24 GHz, mean over codes | dB | 10.42 (10.32 extracted) | 9.837 (9.751 extracted) | 9.68 (9.607 extracted) | 11.42 (11.36 extracted) |
| Worst S11, 20 to 30 GHz | dB | -15.16 (-15.16 extracted) | -14.74 (-14.74 extracted) | -14.66 (-14.66 extracted) | -15.57 (-15.53 extracted) |
| DAC integral nonlinearity, largest | LSB | 0.3674 | 0.4025 | 0.436 | 0.2782 |
| Phase jitter, largest over codes (estimate from .noise) | mdeg | 151.6 | 149.8 | 179.8 | 166.7 |

## Code-to-phase table
The phase is the lag of S21 at 24 GHz relative to code 0, and the loss is -|S21| in dB, both from the sparam bench on the extracted array in the CI run of commit 3c744e0.

| Code | tt phase (deg) | tt loss (dB) | slow_cold phase (deg) | slow_cold loss (dB) | slow_hot phase (deg) | slow_hot loss (dB) | fast_hot phase (deg) | fast_hot loss (dB) |
|---|---|---|---|---|---|---|---|---|
| 0 | 0.0 | 6.40 | 0.0 | 6.07 | 0.0 | 6.08 | 0.0 | 6.96 |
| 1 | 3.7 | 6.63 | 2.4 | 6.26 | 1.6 | 6.18 | 7.0 | 7.32 |
| 2 | 8.9 | 6.95 | 6.1 | 6.54 | 4.0 | 6.34 | 15.4 | 7.68 |
| 3 | 15.6 | 7.29 | 11.3 | 6.88 | 7.5 | 6.56 | 24.2 | 7.98 |
| 4 | 23.1 | 7.61 | 17.7 | 7.25 | 12.0 | 6.82 | 32.9 | 8.25 |
| 5 | 30.6 | 7.86 | 24.8 | 7.57 | 17.5 | 7.10 | 41.6 | 8.51 |
| 6 | 37.9 | 8.07 | 31.8 | 7.81 | 23.6 | 7.37 | 50.7 | 8.82 |
| 7 | 45.0 | 8.28 | 38.4 | 7.99 | 30.0 | 7.62 | 60.4 | 9.16 |
| 8 | 52.3 | 8.51 | 44.6 | 8.15 | 36.6 | 7.85 | 70.5 | 9.48 |
| 9 | 60.0 | 8.78 | 50.7 | 8.33 | 43.3 | 8.08 | 80.3 | 9.76 |
| 10 | 68.2 | 9.08 | 57.1 | 8.56 | 50.1 | 8.32 | 89.7 | 10.01 |
| 11 | 76.7 | 9.35 | 64.0 | 8.83 | 57.3 | 8.57 | 98.9 | 10.27 |
| 12 | 85.0 | 9.58 | 71.5 | 9.12 | 64.8 | 8.83 | 108.4 | 10.59 |
| 13 | 92.8 | 9.77 | 79.2 | 9.38 | 72.5 | 9.08 | 118.4 | 10.93 |
| 14 | 100.2 | 9.96 | 86.7 | 9.58 | 80.0 | 9.31 | 128.7 | 11.27 |
| 15 | 107.7 | 10.18 | 93.6 | 9.74 | 87.5 | 9.52 | 138.6 | 11.56 |
| 16 | 115.5 | 10.44 | 100.2 | 9.88 | 94.9 | 9.74 | 148.1 | 11.83 |
| 17 | 123.7 | 10.74 | 106.4 | 10.03 | 102.3 | 9.97 | 157.4 | 12.12 |
| 18 | 132.3 | 11.02 | 112.9 | 10.23 | 110.0 | 10.22 | 166.9 | 12.45 |
| 19 | 140.6 | 11.27 | 119.8 | 10.49 | 117.8 | 10.48 | 176.8 | 12.81 |
| 20 | 148.6 | 11.49 | 127.2 | 10.77 | 125.7 | 10.73 | 186.6 | 13.15 |
| 21 | 156.2 | 11.69 | 134.8 | 11.04 | 133.5 | 10.96 | 195.8 | 13.41 |
| 22 | 163.6 | 11.91 | 142.4 | 11.26 | 141.2 | 11.18 | 203.9 | 13.60 |
| 23 | 171.3 | 12.17 | 149.5 | 11.44 | 148.8 | 11.40 | 210.7 | 13.72 |
| 24 | 179.3 | 12.47 | 156.1 | 11.59 | 156.3 | 11.63 | 216.4 | 13.81 |
| 25 | 187.6 | 12.77 | 162.4 | 11.75 | 163.8 | 11.88 | 221.2 | 13.87 |
| 26 | 195.7 | 13.03 | 168.7 | 11.94 | 171.5 | 12.13 | 225.3 | 13.92 |
| 27 | 203.1 | 13.22 | 175.4 | 12.19 | 179.1 | 12.37 | 228.7 | 13.96 |
| 28 | 209.7 | 13.36 | 182.5 | 12.47 | 186.4 | 12.57 | 231.8 | 14.00 |
| 29 | 215.4 | 13.45 | 190.0 | 12.76 | 193.2 | 12.73 | 234.4 | 14.03 |
| 30 | 220.3 | 13.50 | 197.3 | 13.00 | 199.3 | 12.85 | 236.7 | 14.06 |
| 31 | 224.4 | 13.54 | 204.1 | 13.17 | 204.7 | 12.94 | 238.8 | 14.09 |

![S21 phase against code](datasheet_phase.png)

![S21 and S11 against frequency](datasheet_sparam.png)

## Area
The drawn varactor array measures 445.2 um by 60.0 um (26712 um2) in the tamps_var run of the CI run of commit 3c744e0, with 700 fingers (38.2 um2 per finger). The line has m = 4 tapered cells from each port and k_max = 2.20.

The line's area is the outline of its floorplan (layout/floorplan.py, `make floorplan`). The eleven inductors sit against the array's node pins, the odd cells above the strip and the even cells below it, with the two DC blocks and the detector tap at the strip's ends. Each inductor is estimated as a square TopMetal2 spiral of 2 turns, 6 um wide with 2 um spacing, sized by the modified Wheeler formula of "Simple Accurate Expressions for Planar Spiral Inductances" (K1 = 2.34, K2 = 2.75), with a 20 um keep-out on every side. The TopMetal2 routes between the spirals and the pins carry part of each cell's inductance, so each spiral is that much smaller.

The untapered line of equal phase at 24 GHz has eleven cells of 270 pH and, sized by the same model/taper.py rules, 440 fingers. We draw its array at the drawn array's area per finger, as a strip whose pins sit where its inductors want them (529 um by 31.7 um), and place it by the same script with the same footprints.

| Item | Tapered (this design) | Untapered, equal phase | Ratio |
|---|---|---|---|
| Summed cell inductance (pH) | 2015 | 2969 | 0.68 |
| Spirals after the routes (pH) | 95 to 248 | 251 | - |
| Route length per cell (um) | 42 to 60 | 40 | - |
| Varactor fingers | 700 | 440 | 1.59 |
| Varactor array (um2) | 26712 | 16790 | 1.59 |
| Eleven spiral footprints (um2) | 78661 | 99814 | 0.79 |
| Floorplan outline (um) | 517 x 245 | 572 x 222 | - |
| Floorplan outline (um2) | 126601 | 127212 | 0.995 |

The tapered line's outline is 0.995 times the untapered line's, so it is smaller. The outlines are estimates, because the spirals are not drawn.

![Floorplan of the line](tamps_floorplan.png)

The routed sequencer from the kit's stock flow (flow bench, CI run of commit 3c744e0) has a die of 10434 um2 and a core of 4287 um2, left out of both totals.

![tamps_var layout](tamps_var_layout.png)

## Phase jitter and mismatch
ngspice has no periodic noise analysis, so the phase jitter is an estimate: the model turns the control node's noise from .noise into phase, per code, in the model bench of the CI run of commit 3c744e0. The mismatch spread of phase error over 20 samples comes from records/spread.csv, written by `make spread` of 2026-12-24T17:53Z.

| Code | Jitter tt (mdeg) | Jitter slow_cold (mdeg) | Jitter slow_hot (mdeg) | Jitter fast_hot (mdeg) | Mismatch error mean (deg) | sigma (deg) | worst (deg) |
|---|---|---|---|---|---|---|---|
| 0 | 52.64 | 36.94 | 29.21 | 96.58 | 0.00 | 0.00 | 0.00 |
| 1 | 80.58 | 60.63 | 45.76 | 127.49 | 0.36 | 1.11 | 2.14 |
| 2 | 107.25 | 87.35 | 66.61 | 143.05 | 0.59 | 2.15 | 3.85 |
| 3 | 127.45 | 111.76 | 91.49 | 145.05 | 0.60 | 2.88 | -5.29 |
| 4 | 135.49 | 131.66 | 114.27 | 142.07 | 0.49 | 3.17 | -6.44 |
| 5 | 131.84 | 138.05 | 131.62 | 145.07 | 0.39 | 3.10 | -6.69 |
| 6 | 127.53 | 131.35 | 142.25 | 153.27 | 0.38 | 2.97 | -6.50 |
| 7 | 125.62 | 123.25 | 145.72 | 161.50 | 0.48 | 2.99 | -6.29 |
| 8 | 130.43 | 118.67 | 147.17 | 161.03 | 0.66 | 3.27 | -6.47 |
| 9 | 140.40 | 119.47 | 151.63 | 155.49 | 0.78 | 3.59 | -6.90 |
| 10 | 146.28 | 126.74 | 157.34 | 150.04 | 0.78 | 3.82 | -7.57 |
| 11 | 147.05 | 139.10 | 164.10 | 151.71 | 0.66 | 3.79 | -7.85 |
| 12 | 141.56 | 145.81 | 169.48 | 159.72 | 0.55 | 3.58 | -7.71 |
| 13 | 134.07 | 144.47 | 170.48 | 166.69 | 0.52 | 3.33 | -7.27 |
| 14 | 131.84 | 138.23 | 168.80 | 166.44 | 0.60 | 3.25 | -6.78 |
| 15 | 134.84 | 130.75 | 167.42 | 159.75 | 0.73 | 3.42 | -6.80 |
| 16 | 142.87 | 123.16 | 167.17 | 154.23 | 0.85 | 3.71 | -7.21 |
| 17 | 150.69 | 122.77 | 170.49 | 154.96 | 0.87 | 3.95 | -7.80 |
| 18 | 151.59 | 130.47 | 176.03 | 161.68 | 0.78 | 3.99 | -8.20 |
| 19 | 147.47 | 140.36 | 179.27 | 165.20 | 0.67 | 3.79 | -8.16 |
| 20 | 140.27 | 146.42 | 179.79 | 160.21 | 0.59 | 3.55 | -7.77 |
| 21 | 135.18 | 148.51 | 178.06 | 144.92 | 0.62 | 3.37 | -7.24 |
| 22 | 136.80 | 145.14 | 174.46 | 125.61 | 0.74 | 3.42 | -7.07 |
| 23 | 141.95 | 136.21 | 172.80 | 106.15 | 0.86 | 3.63 | -7.21 |
| 24 | 148.04 | 127.85 | 174.28 | 89.37 | 0.89 | 3.80 | -7.64 |
| 25 | 149.39 | 126.59 | 175.98 | 75.39 | 0.75 | 3.79 | -8.10 |
| 26 | 141.71 | 131.51 | 176.30 | 63.97 | 0.54 | 3.48 | -8.02 |
| 27 | 128.68 | 138.20 | 173.06 | 54.54 | 0.29 | 2.96 | -7.46 |
| 28 | 112.75 | 145.80 | 164.09 | 46.59 | 0.09 | 2.36 | -6.48 |
| 29 | 96.97 | 149.80 | 151.01 | 39.75 | -0.09 | 1.77 | -5.37 |
| 30 | 83.23 | 144.86 | 136.53 | 33.72 | -0.24 | 1.25 | -4.25 |
| 31 | 71.52 | 131.96 | 121.39 | 28.27 | -0.36 | 0.87 | -3.20 |

## Phase against supply
The DAC is ratiometric to VDD, so VCTL and the phase move with the supply at a fixed code. The table gives the slope of the S21 phase lag at 24 GHz against VDD, fitted over the supplies of the model's sweep (records/sweep.csv, written by `make sweep` of 2026-12-24T15:30Z) for processes ff, ss, tt. A positive slope means more delay at a higher supply.

| Code | tt, 27 C (deg/V) | Least (deg/V) | Greatest (deg/V) |
|---|---|---|---|
| 0 | 9.4 | 6.4 (ss, 27 C) | 18.7 (ff, 27 C) |
| 8 | 55.7 | 53 (ss, 27 C) | 62.8 (ff, 27 C) |
| 16 | 66 | 61.8 (ss, 27 C) | 70.9 (ff, 27 C) |
| 24 | 72.2 | 66 (ss, 27 C) | 72.2 (tt, 27 C) |
| 31 | 54.8 | 40.2 (ff, 27 C) | 66.2 (ss, 27 C) |

## Settling
The plots show VCTL after a wake from power-down to code 31 and after a step from code 0 to 31, from the settle bench on the extracted array in the CI run of commit 3c744e0. The lower plots give VCTL's distance from its value 1 us after the event, and the dashed line marks 250 ns, where the settle rows read every group's bias.

![VCTL after a wake and a step](datasheet_settle.png)
