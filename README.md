# TAMPS

TAMPS is a hard phase-shifter macro for one element of a K-band phased-array radio on IHP SG13G2. A 5-bit code sets
the bias of an eleven-cell tapered tunable transmission line loaded with sg13_lv MOS varactors, and the line gives
more than 180 deg of relative phase at 24 GHz. The control chain is an rppd string DAC and a two-stage Miller buffer.
For production test, a mux and a rail-to-rail-input follower bring the control voltage out to a pin that a tester
reads at DC, and a square-law detector reports the output power.

```
 CODE[4:0] ─┐ tamps_seq ┌──────────┐ VDAC ┌──────────┐ VCTL ─┬─ R_b x12 ─┐  line nodes N0..N11
 TEST, TCLK ┤ (code mux,┤ tamps_dac├──────┤ tamps_buf├───────┤           │
 PD ────────┘ sequencer)│ rppd str.│      │ Miller + │       └─► tamps_atest ─► ATEST (test mode)
                        └──────────┘      │ replica  │                ▲
        tamps_bias: IB_BUF, IB_DET, IB_ATEST, VSH, VSM, VSL           │
 RFIN ─┤C_dc├─ N0 ─L1─ N1 ─L2─ … ─L11─ N11 ─┤C_dc├─┬─ RFOUT           │
              ═╧═ varactor banks, drawn ═╧═         └─ tamps_det ─ VDET ┘
```

## Results
The figures below come from `.ci/run` on a clean clone of commit e734de8 with an empty HOME, which ended SIGNOFF
PASS on both configurations in 1545 s on 8 cores. The varactor array (tamps_var) is drawn, and every bench that
holds it simulates its RC extraction, with rfmode=1 put back on each finger ("RC array" below). The other blocks are
simulated from their schematics, with the kit's models, junction areas from the kit's MOS subcircuit and estimated
wire loads, and the sequencer from its gate-level netlist as the kit cells' transistors; that is why signoff reports
the macro's rows as "met on the schematic". "Worst" is the worst corner or mismatch sample; slow_cold is ss at
1.08 V and -20 C and slow_hot ss at 1.08 V and 85 C, both with res and cap wcs; fast_hot is ff at 1.32 V and 85 C
with res and cap bcs. The datasheet, `doc/datasheet.md`, is written from the same run.

| Figure | Limit | tt | Worst | Where | Netlist | Bench |
|---|---|---|---|---|---|---|
| Phase range at 24 GHz, codes 0 to 31 | >= 180 deg | 213.3 | 205.7 | slow_hot | RC array | sparam |
| Worst S11, 20 to 30 GHz, every code | <= -10 dB | -15.38 | -14.97 | slow_cold | RC array | sparam |
| Insertion loss at 24 GHz, mean over codes | <= 12 dB | 10.26 | 10.70 | fast_hot | RC array | sparam |
| Phase reversals between adjacent codes | 0 | 0 | 0 | every corner | RC array | sparam |
| RMS phase error against a straight line over codes (project row) | <= 2 deg | 0.66 | 1.26 | slow_hot | RC array | sparam |
| Phase DNL, largest step error over the mean step (project row) | <= 0.5 | 0.197 | 0.366 | slow_hot | RC array | sparam |
| Steepest phase slope (project row) | <= 0.6 deg/mV | 0.418 | 0.480 | slow_cold | RC array | sparam |
| Phase shift, code 0 to 31, whole-macro transient | >= 180 deg | 213.6 | | tt only | RC array | system |
| Phase 250 ns after a full-scale step (project row) | <= 3 deg | 0.353 | | tt only | RC array | system |
| Varactor bias error 250 ns after a wake, every group | <= 5 mV | 1.281 | 2.194 | slow_hot | RC array | settle |
| Varactor bias error 250 ns after a full-scale step | <= 5 mV | 1.289 | 2.079 | slow_hot | RC array | settle |
| Buffer loop phase margin, codes 0, 16 and 31 | >= 45 deg | 74.00 | 73.60 | slow_cold | RC array | buffer_loop |
| Reference 150 ns after a ramp or wake | >= 5 uA | 10.842 | 7.266 | slow_cold | RC array | startup |
| Reference 60 ns after wake, share of final (project row) | >= 95% | 99.93 | 99.05 | slow_hot | RC array | startup |
| Sequencer bits wrong after a ramp with TEST high | 0 (printed) | 0 | 0 | every corner | schematic | startup |
| Active power | <= 0.6 mW | 0.319 | | tt only | RC array | power |
| Power-down current | <= 5 uA | | 2.349 | fast_hot only | RC array | power |
| ATEST - VCTL through the sequencer, every code, 10 mismatch samples | <= 20 mV | 6.540 | 8.004 | fast_hot sample 4 | schematic, array stand-in | testpin |
| Test-pin reads of a wrong code, 10 mismatch samples and nominal (project rows) | 0 | 0 | 0 | every corner | schematic, array stand-in | testpin |
| Follower loop phase margin at codes 0 and 31 and VDD/2, 50 pF tester load | >= 45 deg | 58.65 | 51.25 | fast_hot | schematic | follower_loop |
| Follower error, 0.1 V to VDD - 0.15 V (project row) | <= 20 mV | 1.486 | 7.866 | fast_hot | schematic | follower_dc |
| Code 31 under VDD - 0.15 V, 10 mismatch samples (project row) | >= 0 mV |  | 6.10 | slow_cold sample 3 | RC array | ctrl_range |
| DAC tree settling (project row) | <= 20 ns | 10.85 | 13.80 | slow_hot | schematic | dac_settle |
| Smallest DAC step (project row) | >= 0.5 mV | 7.326 | 6.292 | slow_cold | schematic | dac_settle |
| VCTL step error against the end-point LSB (project row) | <= 0.5 LSB | 0.285 | 0.294 | slow_hot | schematic | model_dac |
| Varactor bank C ratio, N0, code 0 to 31 (project row) | >= 1.85 | 1.886 | 1.867 | slow_hot | RC array | varactor_range |
| Lowest varactor Q at 24 GHz, N0 and N5 banks (array row) | >= 7 | 7.287 | 7.221 | slow_cold | RC array | varactor |
| Model against transistors, relative phase at 24 GHz | <= 5 deg | 0.859 | 0.947 | slow_cold | model and RC array | model |
| Input P1dB at 24 GHz, worst of codes 0, 16 and 31 (stretch) | >= 0 dBm | 4 | | tt only | RC array | p1db |
| Detector steps that do not rise, 12 dB of input, each level read 20 to 30 ns after its 1 dB step, before VDET has settled (stretch) | 0 | 0 | 0 | every corner | schematic | detector |
| Sequencer bench failures; unknown outputs after reset | 0; 0 | 0; 0 | | no corner | RTL and gates in Icarus | logic |
| Routed sequencer: violations; slack slow and fast, 5% derate | 0; >= 0 ns | 0; 0.610; 0.137 | | the flow's corners | stock OpenROAD flow | flow |

The p1db bench runs the whole macro at codes 0, 16 and 31 and steps a 24 GHz tone through -10, 4, 8 and 12 dBm. Each
search ends at the last level whose largest gate voltage on a line node stays under 1.65 V, the thin-oxide limit of
the kit's process specification, and a code that does not compress before that level prints the level as a lower
bound. In the CI run of commit e734de8 code 0 compressed at 8.2 dBm with a gate peak of 1.62 V and -6.8 dB of
small-signal gain. Codes 16 and 31 did not compress before the gate limit, so their P1dB is at least 8 dBm (gate peak
1.47 V) and at least 4 dBm (gate peak 1.42 V), and the row prints 4 dBm. Outside CI, each block's shortest bench was
run at the corner crossings that the specification's ranges allow (`doc/crossings.md`, `make crossings` on commit
7298e37). Every row that names them was met there except the varactor ratio at ff, 85 C and 1.08 V, which reads 1.848
against 1.85 and is listed in signoff/pending.

The testpin bench runs the control chain, the sequencer and the detector with a stand-in for the array as VCTL's load (its bias resistors as
drawn and each node's fingers, with the strip's wiring, as one capacitor); the stand-in of the first array read the
same error as that extracted array within 0.003 mV at tt and slow_cold without mismatch (see the design notes).

The routed sequencer is 92 cells on a die of 10434 um2 (core 4287.4 um2, 20% utilisation, because the stock power
grid needs a core about 55 um wide; flow bench, `signoff sim`).

The drawn array is a strip of 445.2 um by 60 um (26712 um2, 38.2 um2 per finger, from signoff's DRC, LVS and
extraction run of tamps_var on commit 64a25d5, against 78376 um2 for the first array). The twelve banks lie in line
order along it, each line node is pinned on TopMetal2 at the long edges so that the inductors can sit above and
below it, and a Metal5 VSS plane, which is also the bypass cmims' bottom plate, covers it. The end banks N0 and N11
are drawn apart, with one via stack on one gate strap and R_b under a short bar, so that they carry 15.1 fF of fixed
wiring instead of 24.5 fF (see the design notes):

![tamps_var layout](doc/tamps_var_layout.png)

The floorplan (`make floorplan`) places the eleven inductor footprints above and below the strip against the node
pins, with the two DC blocks and the detector tap, and gives each route's length. Its outline is 517.5 um by 244.6 um
(126601 um2). The untapered line of equal phase, drawn by the same script and rules at the same area per finger,
comes to 127212 um2, so the tapered line is 0.5% smaller. The cmims are 26.1 um tall so that the middle banks come
near the middle inductors' pitch; the aim of 30 um2 per finger is not met.

![line floorplan](doc/tamps_floorplan.png)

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
and substrate resistance), 700 fingers in all. The count per node came from the first drawn array: 2.99 fF a finger at mid-range
plus 0.45 fF of strap wiring, from its extraction. The RF strip carries more fixed wiring, 15.1 fF on N0 up to
85.4 fF on N5, which dilutes each bank's C ratio, so the end banks are drawn to keep theirs small (see the design notes). The gate is the line node and sits at VCTL through a 24 kohm rppd
R_b. A quarter of each bank has source and drain on VSS, and a quarter each on VSL (VDD/9), VSM (2 VDD/9) and VSH
(VDD/3), each raised group behind a local cmim bypass. The four groups reach their C(V) rise at four VCTL levels, so
the summed C(V) is spread and the steepest phase slope stays near 0.5 deg/mV when cold. The levels come from the
bias block: a 1.2 Mohm rppd string holds them through power-down, and a 15 kohm string of the same ratio is switched
in during normal operation, so that the gate charge that a code step dumps into their bypass is gone within 250 ns.
The inductors are lumped models (`spice/tamps_ind.spice`, Q of 15 at 24 GHz) and sit outside the drawn core.
The floorplan (`layout/floorplan.py`) places them around the array, the odd cells above it and the even cells below,
each against the pins of the two nodes it joins. Each cell's inductance is split between its spiral (l) and the two
TopMetal2 routes to the pins (lr), and the routes' capacitance stands on each node in tamps_line (croute).

The DAC is a 32-tap resistor string ratiometric to VDD with a five-level NMOS tree. Each unit of the string is a
193 ohm rppd in series with a 193 ohm rsil, the four lowest and three highest steps are 1.25 times wider, and the
bottom leg is rsil. The buffer is non-inverting with its inputs at about 0.04 to 0.3 V, inside the range of its PMOS
pair at every corner. A replica of the varactor device (sg13_lv_nmos of the same 0.19 um gate length), run as a
source follower inside the feedback, gives VCTL = Vgs(replica) + 2 VDAC, a little more at the top because of the
replica's body effect. The gain of 2 comes from two rppd resistors of one geometry, so it follows neither
temperature nor the passive corner. The window over the codes follows the varactors' C(V) rise instead: code 0
sits on its onset, which moves with the threshold as the replica's Vgs does, and code 31 near 0.9 V, where the
VSH group is fully on, at every corner. The span comes from the rsil half of the string, which grows by about
3100 ppm/K and sits low with bcs passives, so heat and bcs cancel at fast_hot, cold and wcs at slow_cold, and
both widen the window at slow_hot, where the C(V) rise is widest. The wider end steps follow the softer ends of
the rise, so the phase steps are even at every corner (RMS error against a straight line at most 2 deg, every step
within half the mean step; design notes, "Even phase steps at every corner"). Code 31 stays below VDD - 0.15 V
under mismatch at slow_cold.

In test mode the follower reads VCTL (or VDET) through a matched 1/4 rppd divider into a PMOS-input amplifier whose
feedback divider is a replica of the input one. This avoids the dead zone that complementary pairs have at 1.08 V.
In normal mode its inverting input is parked at VDD, so no node of the off follower floats.

The test sequencer (`rtl/tamps_seq.sv`) is synthesised by Yosys to the kit's sg13g2 cells, and its gate-level netlist
runs as the cells' transistors inside `tamps_ctrl`. In normal mode CODE passes straight to the DAC tree. When TEST
rises with PD low, the follower is enabled at once and the tree gets the test count at code 0. The count's reset is
released through flops clocked by TCLK, so code 0 is held until the fifth rising TCLK edge. After that each rising
edge steps one code up to 31, and the next one switches the follower from VCTL to VDET. A tester should clock TCLK
with a period of at least 0.6 us and read ATEST just before each rising edge: code 0 before the fifth edge, code n
before edge n + 5, and VDET once ATEST has settled after edge 36, which takes longer than one 0.6 us period at
slow_cold. The hold gives ATEST at least 2.4 us to settle from high impedance, because at slow_cold it overshoots code
0 by about 120 mV and is within 20 mV only after 1.4 us. TEST low or PD high returns the sequencer to reset, and so
does the bias block's STARTUP flag, which is high from the first millivolts of a supply ramp until the reference runs.
A part powered up with TEST already high therefore starts at code 0 with the follower on VCTL.

The array-planning model (`model/`, described in `doc/model.md`) simulates the varactor banks' C(V) and loss for each
bias group, the coupling between the banks through the shared VSS plane and the control chain's VCTL at every
code, solves the lossy line as a nodal network, and compares its phase per code with its own transistor run of the whole macro. It also turns the control node's .noise into a phase
jitter estimate. The full code-by-frequency-by-corner sweep and the mismatch spread are `make sweep` and `make
spread`, whose results are recorded in `records/`. The datasheet, `doc/datasheet.md`, is written by `make datasheet`
from a recorded sign-off run and those records.

The leaves are drawn by hand in xschem. The buffer and the bias block:

![tamps_buf](doc/tamps_buf.png)

![tamps_bias](doc/tamps_bias.png)

## Ports
| Port | Kind | Function |
|---|---|---|
| RFIN, RFOUT | RF, 50 ohm | DC-blocked inside; the line is reciprocal; RFOUT carries the detector tap |
| VDD, VSS | supply | 1.08 to 1.32 V; VSS is RF ground and substrate |
| CODE[4:0] | CMOS in | phase code; 0 is the least delay |
| PD | CMOS in | 1 = power-down: currents off, VCTL clamped to VSS, VSH, VSM and VSL stay up |
| TEST | CMOS in | 1 = test mode: the follower drives ATEST with VCTL, the sequencer steps the codes |
| TCLK | CMOS in | test sequencer clock, period at least 0.6 us; each rising edge steps the test count |
| ATEST | analog out | follower output, high impedance when TEST = 0; tester load 50 pF and 1 Mohm |
| VDET | analog out | detector output, rises with RFOUT power; load 1 pF |

## Commands
The main job, the whole-macro benches at the typical corner (sparam, system, settle and power, side by side on four
cores; each prints its figures and the rows they meet). It installs the Python packages that the project imports,
then builds the leaf netlists, the drawn array and its extraction. On a fresh clone of commit a0b0050 it took 345 s
on 8 cores, build included:

    make main

The project's tests (the taper model, the array-planning model, the S-parameter measurement, the floorplan, the
datasheet generator and the crossings table), with the same set-up:

    make test

The corner crossings, outside CI: each block's shortest bench at ff with 85 C and 1.08 V, ff at -20 C and
1.08 V, ss at 1.32 V, and ss and ff against the opposite passive corners, on two cores. It writes
`doc/crossings.md` from the logs:

    make crossings

The model's records, outside CI (`make sweep` took 80 minutes on two cores beside other runs), and the datasheet from a
sign-off run (LABEL names that run in the datasheet):

    make sweep spread
    make datasheet LABEL='CI run of commit abc1234'

`make logic` synthesises the sequencer, `make logic-test` runs its Icarus benches and `make flow` takes it through
the kit's stock OpenROAD flow. `make layout` draws the array with Magic, `make extracted` extracts it and restores rfmode, `make plot` renders it,
`make floorplan` places the inductors around it and prints the route table, and `make sheets` renders the two sheets above. `.ci/run` installs what it needs, builds, runs the tests, and then
runs the sign-off of every configuration.

## Sign-off
The project needs `signoff`, the sign-off command installed on the design machines. `signoff run
signoff/tamps.toml` runs every bench at the four locked corners (tt, slow_cold, slow_hot and fast_hot), with
ten fixed-seed mismatch samples for the test pin and for code 31's headroom, and holds each figure to its row.
`signoff run signoff/tamps_var.toml` checks the drawn array: DRC, LVS, extraction, one row on the array alone and the
planted layout faults. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on `signoff/pending`, which lists every row not met and every part not built yet with its reason.
A whole `.ci/run` takes 20 to 29 minutes on 8 cores (1224 s for commit 80ee5f2, 1545 s for commit e734de8 and 1708 s
for commit ee6164d), within the 45 minutes aimed at. The benches hold about 150 minutes of ngspice CPU time, so on two
cores a run should take about 80 minutes. That is an estimate, and no run on two cores was made. The design notes give
each bench's CPU time in the run of commit 80ee5f2 ("Bench times of the CI run of commit 80ee5f2"). The whole-macro RF
benches (sparam, p1db and the model's macro deck) solve the control chain with the sequencer in its own circuit and
bias the RF path from its op, which is exact at DC, because the sequencer's gates made each whole-macro op step gmin
over the array's equations ("The sequencer's cost taken out of the whole-macro ops").

signoff names the netlist behind each verdict. In `signoff/tamps.toml` a row reads "met on the schematic" whenever
any block of its bench is still simulated from its schematic, even if the bench also holds the drawn array. Only
tamps_var is drawn so far, so every row of the macro reads that way: the array in those benches is its RC
extraction, and the DC blocks, detector, DAC, buffer, bias block and test path are their schematics with estimated
wire loads. The row of `signoff/tamps_var.toml` runs on the array alone and reads "met" on the layout.

## Layout of the repository
| Folder | Contents |
|---|---|
| `xschem/` | leaf cells drawn by hand (tamps_var, tamps_dcblk, tamps_dac, tamps_buf, tamps_bias, tamps_atest, tamps_det) |
| `layout/` | the Magic script of the varactor array, its build steps (EXTBlock, rfmode, plot) and the line's floorplan |
| `spice/` | hand-written levels: the inductor, tamps_line, tamps_ctrl and tamps |
| `benches/` | ngspice testbenches, the S-parameter post-processor and the writer of the test-pin bench's TCLK |
| `rtl/` | the test sequencer in SystemVerilog, its synthesis script and the SPICE converter of its netlist |
| `flow/` | the stock OpenROAD flow's configuration for the sequencer and its report script |
| `model/` | the taper analysis, and the array-planning model with its block decks, cascade and noise estimate |
| `records/` | the model's sweep and mismatch records, with the commands that made them |
| `crossings/` | the configuration of the passive crossings and the table collector |
| `signoff/` | the sign-off configurations, the locked limits and corners, and the pending list |
| `tests/` | the project's tests, the sequencer's Icarus benches in `tests/logic/`, and the planted faults in `tests/faults/` |
| `doc/` | design notes, the design review table, the crossings table and the plots |
