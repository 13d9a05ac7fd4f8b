<!-- written by make datasheet (doc/make_datasheet.py) from recorded runs; do not edit -->
# TAMPS datasheet

## Design
TAMPS is a hard phase-shifter macro for one element of a K-band phased-array radio on IHP SG13G2. A 5-bit code sets the bias of an eleven-cell tapered tunable transmission line, loaded with sg13_lv MOS varactors, and the line gives 205.7 deg of relative phase at 24 GHz at its worst corner (extracted array, CI run of commit e734de8). The inductors are lumped, with a Q of 15 at 24 GHz, and sit outside the drawn core.

In normal operation CODE[4:0] selects a tap of a string DAC of rppd and rsil units that is ratiometric to VDD. A two-stage Miller buffer with a varactor replica in its feedback turns the tap voltage into the control voltage VCTL, so that code 0 sits on the onset of the varactors' C(V) rise and code 31 near the top of it at every corner. VCTL reaches each of the twelve line nodes through its own rppd resistor. Every bank is split into four groups whose source and drain sit at VSS, VDD/9, 2 VDD/9 and VDD/3, which spreads the summed C(V) over the code range and keeps the phase slope low. A square-law detector on RFOUT drives VDET.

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
Every figure below comes from the signoff runs of the CI run of commit e734de8, at the four corners of the specification (tt is tt at 1.2 V and 27 C, slow_cold is ss at 1.08 V and -20 C with res and cap wcs, slow_hot is ss at 1.08 V and 85 C with res and cap wcs and fast_hot is ff at 1.32 V and 85 C with res and cap bcs). Rows with mismatch samples give the worst sample. "Extracted array" means that the bench simulated the drawn varactor array's extraction, with the other blocks from their schematics, and n/a marks a corner that the row does not name. The verdict of signoff was PASS on signoff/tamps.toml and PASS on signoff/tamps_var.toml.

| Parameter | Limit | Unit | tt | slow_cold | slow_hot | fast_hot | Source and run | Status |
|---|---|---|---|---|---|---|---|---|
| Relative phase range of S21 at 24 GHz over codes 0 to 31 | >= 180 | deg | 213.3 | 207.6 | 205.7 | 217.7 | extracted array, CI run of commit e734de8 | met |
| Worst S11 over codes 0 to 31 and 20 to 30 GHz (steps of 0.25 GHz or finer) | <= -10 | dB | -15.38 | -14.97 | -14.99 | -15.53 | extracted array, CI run of commit e734de8 | met |
| Insertion loss at 24 GHz, mean over codes 0 to 31 | <= 12 | dB | 10.26 | 10.02 | 9.989 | 10.7 | extracted array, CI run of commit e734de8 | met |
| Main function: adjacent codes whose phase step at 24 GHz is not positive | <= 0 | - | 0 | 0 | 0 | 0 | extracted array, CI run of commit e734de8 | met |
| Largest difference of relative phase at 24 GHz between the model and the transistors over codes 0 to 31 | <= 5 | deg | 0.8591 | 0.9474 | 0.6215 | 0.7658 | model, CI run of commit e734de8 | met |
| Input P1dB at 24 GHz in the worst phase state | >= 0 | dBm | 4 | n/a | n/a | n/a | extracted array, CI run of commit e734de8 | met (stretch row) |
| Main function: phase shift of a 24 GHz tone between codes 0 and 31 in one transient of the whole macro | >= 180 | deg | 213.6 | n/a | n/a | n/a | extracted array, CI run of commit e734de8 | met |
| Reference current 150 ns after a slow or fast supply ramp or a power-down release (nominal 10 uA) | >= 5 | uA | 10.84 | 7.266 | 11.2 | 16.67 | extracted array, CI run of commit e734de8 | met |
| Varactor bias within 5 mV of final 250 ns after power-down is released | <= 5 | mV | 1.281 | 1.749 | 2.194 | 0.7125 | extracted array, CI run of commit e734de8 | met |
| Varactor bias within 5 mV of final 250 ns after a full-scale code step, up or down | <= 5 | mV | 1.289 | 1.731 | 2.079 | 0.8371 | extracted array, CI run of commit e734de8 | met |
| Phase margin of the control buffer's loop with its varactor-line load | >= 45 | deg | 74 | 73.6 | 74.17 | 73.8 | extracted array, CI run of commit e734de8 | met |
| Detector output steps that are not rising, over 1 dB input steps across a 12 dB range, each level read 20 to 30 ns after its 1 dB step, before VDET has settled | <= 0 | - | 0 | 0 | 0 | 0 | schematic, CI run of commit e734de8 | met (stretch row) |
| Largest \|ATEST - control node\| over codes 0 to 31, untrimmed, each mismatch sample (worst of 10 mismatch samples) | <= 20 | mV | 6.54 | 5.472 | 6.363 | 8.004 | schematic, CI run of commit e734de8 | met |
| Phase margin of the test follower's loop with the tester load | >= 45 | deg | 58.65 | 66.42 | 63.77 | 51.25 | schematic, CI run of commit e734de8 | met |
| Supply power in normal operation, test mode off | <= 0.6 | mW | 0.3191 | n/a | n/a | n/a | extracted array, CI run of commit e734de8 | met |
| Supply current in power-down, taken from a transient | <= 5 | uA | n/a | n/a | n/a | 2.349 | extracted array, CI run of commit e734de8 | met |
| Failed checks of the sequencer's self-checking bench | <= 0 | - | 0 | n/a | n/a | n/a | Icarus, CI run of commit e734de8 | met |
| Outputs of the sequencer that are unknown after reset | <= 0 | - | 0 | n/a | n/a | n/a | Icarus, CI run of commit e734de8 | met |
| Routing and DRC violations of the sequencer's routed layout from the kit's stock flow | <= 0 | - | 0 | n/a | n/a | n/a | OpenROAD, CI run of commit e734de8 | met |
| Worst setup or hold slack of the routed sequencer at the slow corner, 5% derate | >= 0 | ns | 0.61 | n/a | n/a | n/a | OpenROAD, CI run of commit e734de8 | met |
| Worst setup or hold slack of the routed sequencer at the fast corner, 5% derate | >= 0 | ns | 0.137 | n/a | n/a | n/a | OpenROAD, CI run of commit e734de8 | met |
| Steepest phase slope at 24 GHz between adjacent codes, so that 5 mV of settling error stays under 3 deg | <= 0.6 | deg/mV | 0.4182 | 0.4796 | 0.4228 | 0.3716 | extracted array, CI run of commit e734de8 | met |
| Largest follower error over a DC sweep of its input from 0.1 V to VDD - 0.15 V | <= 20 | mV | 1.486 | 0.9464 | 2.474 | 7.866 | schematic, CI run of commit e734de8 | met |
| DAC switch-tree settling to 1 mV after the code steps that flip most tree levels | <= 20 | ns | 10.85 | 11.4 | 13.8 | 10.75 | schematic, CI run of commit e734de8 | met |
| Smallest DAC output step over the 32 codes | >= 0.5 | mV | 7.326 | 6.292 | 6.971 | 8.444 | schematic, CI run of commit e734de8 | met |
| Reference current 60 ns after power-down is released, as a share of its final value | >= 95 | % | 99.93 | 99.66 | 99.05 | 99.96 | extracted array, CI run of commit e734de8 | met |
| Varactor bank C ratio at 24 GHz between the control chain's code 0 and code 31 | >= 1.85 | - | 1.886 | 1.876 | 1.867 | 1.888 | extracted array, CI run of commit e734de8 | met |
| Phase of S21 at 24 GHz 250 ns after a full-scale code step, against its settled value | <= 3 | deg | 0.3535 | n/a | n/a | n/a | extracted array, CI run of commit e734de8 | met |
| VDD - 0.15 V less VCTL at code 31, control chain with the varactor array as load, each mismatch sample (worst of 10 mismatch samples) | >= 0 | mV | n/a | 6.1 | n/a | n/a | extracted array, CI run of commit e734de8 | met |
| Largest error of a VCTL step over codes 0 to 31 against the end-point LSB, control chain at transistor level | <= 0.5 | LSB | 0.2851 | 0.2932 | 0.2939 | 0.2786 | schematic, CI run of commit e734de8 | met |
| Test-pin reads over codes 0 to 31 whose DAC tree code is not the one the tester expects at that read, each mismatch sample (worst of 10 mismatch samples) | <= 0 | - | 0 | 0 | 0 | 0 | schematic, CI run of commit e734de8 | met |
| Test-pin reads over codes 0 to 31 whose DAC tree code is not the one the tester expects at that read, without mismatch | <= 0 | - | 0 | 0 | 0 | 0 | schematic, CI run of commit e734de8 | met |
| RMS over codes 0 to 31 of the relative phase of S21 at 24 GHz against its least-squares straight line over the codes | <= 2 | deg | 0.6634 | 1.147 | 1.259 | 0.9997 | extracted array, CI run of commit e734de8 | met |
| Largest \|phase step / mean step - 1\| at 24 GHz over the 31 code steps, mean step from codes 0 and 31 | <= 0.5 | LSB | 0.1965 | 0.305 | 0.3658 | 0.2974 | extracted array, CI run of commit e734de8 | met |
| Lowest Q at 24 GHz of the N0 and N5 banks over the control range, on the RC-extracted array | >= 7 | - | 7.287 | 7.221 | 7.357 | 7.368 | extracted array, CI run of commit e734de8 | met |

The benches print further figures, at every corner that they run, beside those that the rows hold to a limit. They come from the same runs, and n/a marks a corner at which the bench does not run.

| Figure | Unit | tt | slow_cold | slow_hot | fast_hot | Source and run |
|---|---|---|---|---|---|---|
| VCTL at code 0 | V | 0.3233 | 0.4028 | 0.3293 | 0.2416 | extracted array, CI run of commit e734de8 |
| VCTL at code 31 | V | 0.9106 | 0.9059 | 0.8989 | 0.9174 | extracted array, CI run of commit e734de8 |
| Error of VSL, VSM and VSH 250 ns after a wake or a full-scale step | mV | 1.116 | 1.522 | 1.916 | 0.6897 | extracted array, CI run of commit e734de8 |
| Supply power in normal operation, test mode off | mW | 0.3191 | n/a | n/a | 0.515 | extracted array, CI run of commit e734de8 |
| Supply current in power-down | uA | 1.29 | n/a | n/a | 2.349 | extracted array, CI run of commit e734de8 |
| N0 bank capacitance at 24 GHz, code 0 | fF | 54.8 | 53.45 | 53.39 | 56.36 | extracted array, CI run of commit e734de8 |
| N0 bank capacitance at 24 GHz, code 31 | fF | 103.4 | 100.3 | 99.69 | 106.4 | extracted array, CI run of commit e734de8 |
| N0 bank Q at 24 GHz, code 0 | - | 12.94 | 13.91 | 13.59 | 11.82 | extracted array, CI run of commit e734de8 |
| N0 bank Q at 24 GHz, code 31 | - | 7.402 | 7.303 | 7.515 | 7.323 | extracted array, CI run of commit e734de8 |
| Buffer loop unity-gain frequency, code 16 | MHz | 13.12 | 9.823 | 9.95 | 17.2 | extracted array, CI run of commit e734de8 |
| Follower loop unity-gain frequency, 50 pF tester load | kHz | 732 | 569.4 | 574.4 | 861.7 | schematic, CI run of commit e734de8 |
| VDET span over 12 dB of input (-16 to -4 dBm at 24 GHz), each level read 20 to 30 ns after its 1 dB step, before VDET has settled | mV | 149.7 | 147.6 | 142.1 | 143.4 | schematic, CI run of commit e734de8 |
| Detector supply current | uA | 29.1 | 15.93 | 26.48 | 51.57 | schematic, CI run of commit e734de8 |

## Model figures
The array-planning model cascades lossy ABCD matrices of the cells with C(V) and loss from the varactor benches at the same corner, and adds the DAC's INL. Its figures come from the model bench of the CI run of commit e734de8. Where the sparam bench prints the same figure, its value on the extracted array follows in parentheses.

| Figure | Unit | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| Largest phase difference from the transistors, 24 GHz | deg | 0.8591 | 0.9474 | 0.6215 | 0.7658 |
| Phase range at 24 GHz | deg | 213.2 (213.3 extracted) | 207.5 (207.6 extracted) | 205.7 (205.7 extracted) | 217.6 (217.7 extracted) |
| Insertion loss at 24 GHz, mean over codes | dB | 10.36 (10.26 extracted) | 10.12 (10.02 extracted) | 10.07 (9.989 extracted) | 10.8 (10.7 extracted) |
| Worst S11, 20 to 30 GHz | dB | -15.39 (-15.38 extracted) | -14.97 (-14.97 extracted) | -14.99 (-14.99 extracted) | -15.57 (-15.53 extracted) |
| DAC integral nonlinearity, largest | LSB | 1.008 | 1.035 | 1.026 | 0.9811 |
| Phase jitter, largest over codes (estimate from .noise) | mdeg | 137.8 | 150.1 | 163.5 | 129.2 |

## Code-to-phase table
The phase is the lag of S21 at 24 GHz relative to code 0, and the loss is -|S21| in dB, both from the sparam bench on the extracted array in the CI run of commit e734de8.

| Code | tt phase (deg) | tt loss (dB) | slow_cold phase (deg) | slow_cold loss (dB) | slow_hot phase (deg) | slow_hot loss (dB) | fast_hot phase (deg) | fast_hot loss (dB) |
|---|---|---|---|---|---|---|---|---|
| 0 | 0.0 | 6.58 | 0.0 | 6.28 | 0.0 | 6.35 | 0.0 | 6.99 |
| 1 | 5.5 | 6.92 | 4.8 | 6.63 | 4.2 | 6.61 | 6.6 | 7.32 |
| 2 | 12.7 | 7.29 | 11.6 | 7.06 | 9.8 | 6.92 | 14.4 | 7.66 |
| 3 | 20.8 | 7.63 | 19.8 | 7.47 | 16.5 | 7.24 | 22.6 | 7.95 |
| 4 | 29.0 | 7.90 | 28.1 | 7.78 | 23.8 | 7.54 | 30.7 | 8.20 |
| 5 | 35.3 | 8.08 | 34.4 | 7.96 | 29.8 | 7.76 | 37.1 | 8.39 |
| 6 | 41.4 | 8.26 | 40.4 | 8.11 | 35.8 | 7.97 | 43.6 | 8.60 |
| 7 | 47.6 | 8.45 | 46.1 | 8.27 | 42.1 | 8.18 | 50.4 | 8.83 |
| 8 | 54.2 | 8.68 | 52.0 | 8.47 | 48.5 | 8.41 | 57.6 | 9.08 |
| 9 | 61.1 | 8.93 | 58.4 | 8.71 | 55.2 | 8.64 | 65.0 | 9.32 |
| 10 | 68.4 | 9.18 | 65.3 | 8.98 | 62.1 | 8.88 | 72.5 | 9.55 |
| 11 | 75.7 | 9.40 | 72.5 | 9.24 | 69.1 | 9.10 | 79.7 | 9.75 |
| 12 | 82.8 | 9.60 | 79.7 | 9.47 | 76.0 | 9.31 | 86.7 | 9.94 |
| 13 | 89.5 | 9.76 | 86.6 | 9.64 | 82.8 | 9.51 | 93.5 | 10.13 |
| 14 | 96.0 | 9.93 | 93.0 | 9.78 | 89.6 | 9.71 | 100.4 | 10.33 |
| 15 | 102.4 | 10.11 | 99.0 | 9.91 | 96.4 | 9.91 | 107.4 | 10.57 |
| 16 | 109.0 | 10.32 | 104.9 | 10.07 | 103.3 | 10.14 | 114.8 | 10.82 |
| 17 | 115.9 | 10.56 | 111.0 | 10.26 | 110.4 | 10.37 | 122.4 | 11.08 |
| 18 | 123.2 | 10.82 | 117.6 | 10.51 | 117.6 | 10.60 | 129.9 | 11.32 |
| 19 | 130.5 | 11.06 | 124.6 | 10.77 | 124.9 | 10.83 | 137.3 | 11.54 |
| 20 | 137.8 | 11.27 | 131.8 | 11.03 | 132.0 | 11.04 | 144.4 | 11.74 |
| 21 | 144.7 | 11.46 | 138.9 | 11.24 | 139.0 | 11.24 | 151.2 | 11.94 |
| 22 | 151.3 | 11.63 | 145.7 | 11.41 | 145.8 | 11.44 | 158.1 | 12.16 |
| 23 | 157.7 | 11.81 | 152.0 | 11.56 | 152.7 | 11.65 | 165.1 | 12.41 |
| 24 | 164.2 | 12.02 | 158.0 | 11.70 | 159.6 | 11.88 | 172.4 | 12.67 |
| 25 | 170.9 | 12.26 | 163.9 | 11.87 | 166.6 | 12.11 | 179.8 | 12.93 |
| 26 | 177.9 | 12.53 | 170.0 | 12.08 | 173.6 | 12.33 | 187.0 | 13.17 |
| 27 | 185.0 | 12.78 | 176.5 | 12.34 | 180.3 | 12.52 | 193.8 | 13.37 |
| 28 | 192.0 | 13.01 | 183.4 | 12.61 | 186.7 | 12.68 | 200.1 | 13.52 |
| 29 | 200.2 | 13.22 | 192.2 | 12.92 | 193.9 | 12.83 | 206.9 | 13.67 |
| 30 | 207.3 | 13.36 | 200.4 | 13.15 | 200.3 | 12.94 | 212.7 | 13.76 |
| 31 | 213.3 | 13.45 | 207.6 | 13.28 | 205.7 | 13.00 | 217.7 | 13.83 |

## Phase and amplitude errors over the codes
An array calibrates each element's phase and gain per code, so the spread of both over the 32 codes at 24 GHz matters beside the range. The RMS phase error is the relative phase less its least-squares straight line against code, the DNL the largest step less the mean step over the mean step, and the RMS amplitude error the loss less its mean over the codes. All come from the sparam bench's S21 in the CI run of commit e734de8.

| Figure | Unit | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| RMS phase error | deg | 0.66 | 1.15 | 1.26 | 1.00 |
| Phase DNL | LSB | 0.196 | 0.305 | 0.366 | 0.297 |
| RMS amplitude error | dB | 2.00 | 1.95 | 2.01 | 2.06 |
| Loss over the codes | dB | 6.58 to 13.45 | 6.28 to 13.28 | 6.35 to 13.00 | 6.99 to 13.83 |

![S21 phase against code](datasheet_phase.png)

![S21 and S11 against frequency](datasheet_sparam.png)

## Area
The drawn varactor array measures 445.2 um by 60.0 um (26712 um2) in the tamps_var run of the CI run of commit e734de8, with 700 fingers (38.2 um2 per finger). The line has m = 4 tapered cells from each port and k_max = 2.20.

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

The routed sequencer from the kit's stock flow (flow bench, CI run of commit e734de8) has a die of 10434 um2 and a core of 4287 um2, left out of both totals.

![tamps_var layout](tamps_var_layout.png)

## Phase jitter and mismatch
ngspice has no periodic noise analysis, so the phase jitter is an estimate: the model turns the control node's noise from .noise into phase, per code, in the model bench of the CI run of commit e734de8. The mismatch spread of phase error over 20 samples comes from records/spread.csv, written by `make spread` of 2026-12-25T01:48Z.

| Code | Jitter tt (mdeg) | Jitter slow_cold (mdeg) | Jitter slow_hot (mdeg) | Jitter fast_hot (mdeg) | Mismatch error mean (deg) | sigma (deg) | worst (deg) |
|---|---|---|---|---|---|---|---|
| 0 | 68.02 | 62.18 | 62.01 | 78.52 | 0.00 | 0.00 | 0.00 |
| 1 | 97.01 | 97.58 | 88.50 | 100.41 | -0.35 | 1.21 | -2.98 |
| 2 | 117.19 | 126.32 | 111.43 | 111.76 | -0.77 | 2.24 | -6.05 |
| 3 | 123.86 | 137.58 | 126.95 | 113.15 | -1.09 | 2.77 | -8.17 |
| 4 | 121.48 | 136.29 | 134.32 | 110.61 | -1.17 | 2.84 | -8.90 |
| 5 | 116.30 | 128.41 | 135.41 | 110.45 | -1.10 | 2.73 | -8.75 |
| 6 | 115.35 | 120.04 | 137.42 | 113.27 | -0.99 | 2.66 | -8.38 |
| 7 | 118.38 | 119.45 | 140.78 | 117.74 | -0.90 | 2.74 | -8.31 |
| 8 | 123.56 | 125.91 | 144.74 | 122.52 | -0.90 | 2.96 | -8.63 |
| 9 | 131.10 | 134.38 | 150.27 | 124.60 | -0.98 | 3.26 | -9.41 |
| 10 | 134.51 | 141.82 | 154.15 | 123.19 | -1.08 | 3.48 | -10.22 |
| 11 | 132.35 | 146.66 | 154.67 | 119.78 | -1.15 | 3.51 | -10.72 |
| 12 | 127.71 | 144.59 | 153.05 | 115.99 | -1.15 | 3.37 | -10.71 |
| 13 | 122.52 | 135.71 | 152.02 | 115.36 | -1.07 | 3.15 | -10.23 |
| 14 | 119.08 | 127.16 | 151.84 | 117.70 | -0.94 | 2.95 | -9.60 |
| 15 | 120.81 | 123.71 | 153.78 | 122.41 | -0.82 | 2.91 | -9.19 |
| 16 | 126.50 | 125.06 | 158.04 | 127.35 | -0.76 | 3.03 | -9.18 |
| 17 | 132.28 | 130.54 | 162.00 | 129.16 | -0.78 | 3.27 | -9.64 |
| 18 | 137.22 | 139.67 | 163.50 | 127.93 | -0.85 | 3.48 | -10.28 |
| 19 | 137.82 | 148.56 | 162.91 | 124.19 | -0.91 | 3.55 | -10.77 |
| 20 | 133.29 | 150.13 | 161.00 | 120.17 | -0.94 | 3.48 | -10.93 |
| 21 | 127.70 | 144.55 | 158.18 | 118.80 | -0.88 | 3.27 | -10.53 |
| 22 | 123.79 | 137.21 | 157.20 | 119.98 | -0.78 | 3.07 | -9.88 |
| 23 | 122.46 | 130.97 | 158.65 | 123.58 | -0.67 | 2.95 | -9.31 |
| 24 | 125.46 | 126.46 | 160.28 | 126.77 | -0.59 | 2.99 | -9.10 |
| 25 | 131.74 | 127.69 | 160.26 | 126.55 | -0.57 | 3.15 | -9.32 |
| 26 | 135.36 | 135.11 | 158.00 | 122.39 | -0.62 | 3.33 | -9.87 |
| 27 | 135.47 | 144.55 | 151.56 | 113.90 | -0.71 | 3.39 | -10.27 |
| 28 | 130.88 | 148.45 | 141.12 | 103.05 | -0.78 | 3.26 | -10.37 |
| 29 | 118.04 | 145.49 | 126.05 | 88.94 | -0.77 | 2.83 | -9.69 |
| 30 | 102.75 | 135.02 | 110.03 | 75.94 | -0.66 | 2.22 | -8.20 |
| 31 | 88.00 | 117.68 | 95.40 | 64.81 | -0.52 | 1.60 | -6.35 |

## Phase against supply
The DAC is ratiometric to VDD, so VCTL and the phase move with the supply at a fixed code. The table gives the slope of the S21 phase lag at 24 GHz against VDD, fitted over the supplies of the model's sweep (records/sweep.csv, written by `make sweep` of 2026-12-25T01:40Z) for processes ff, ss, tt. A positive slope means more delay at a higher supply.

| Code | tt, 27 C (deg/V) | Least (deg/V) | Greatest (deg/V) |
|---|---|---|---|
| 0 | 14.6 | 14.2 (ff, 27 C) | 17.4 (ss, 27 C) |
| 8 | 52.2 | 51.1 (ff, 27 C) | 53 (ss, 27 C) |
| 16 | 58.4 | 57.3 (ff, 27 C) | 58.4 (tt, 27 C) |
| 24 | 61.9 | 61 (ss, 27 C) | 61.9 (tt, 27 C) |
| 31 | 59.5 | 56.4 (ss, 27 C) | 59.9 (ff, 27 C) |

## Settling
The plots show VCTL after a wake from power-down to code 31 and after a step from code 0 to 31, from the settle bench on the extracted array in the CI run of commit e734de8. The lower plots give VCTL's distance from its value 1 us after the event, and the dashed line marks 250 ns, where the settle rows read every group's bias.

![VCTL after a wake and a step](datasheet_settle.png)
