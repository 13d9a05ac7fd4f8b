# Array-planning model

The model is a lossy network of the line, fed by block simulations at the corner it runs at. It gives the
phase, loss and match of every code at any frequency of the band from a handful of short runs, so we can sweep
codes, frequency, temperature, supply and mismatch far beyond what the whole-macro transistor runs allow. The
`model` command bench (`python3 -m model.bench`) builds it at each signoff corner and compares its relative phase at
24 GHz with its own transistor run of the whole macro (row model_agreement, at most 5 deg).

## Block runs
Every deck is written into the run folder and includes signoff's header and netlist, so the varactor array is the
extracted one with rfmode=1 on each finger.

| Deck | Circuit | Analysis | Gives |
|---|---|---|---|
| model_ctrl | tamps_ctrl with its wire loads and pins as in the macro, the detector on a probe, two DC blocks | one op a code, then AC 20 to 30 GHz | VCTL, VSL, VSM, VSH and the detector's bias (PDI, PDB, IB_DET, VDET) per code, detector tap admittance, DC block two-port |
| model_array | tamps_var, every node Ni driven at the DC of VCTL by its own AC probe | op and AC (11 points, 20 to 30 GHz) a point | node admittances of the four bias-group sweeps |
| model_coupling | tamps_var as above, one node driven at a time and the others at AC ground | twelve AC runs (11 points) a point, at codes 0, 8, 16, 24 and 31 with their own levels | the array's whole 12 by 12 admittance matrix |
| model_macro | the macro's RF path (tamps_line, the detector, the wire loads) between 50 ohm ports, biased from model_ctrl's ops | `sp` at 24 GHz, one a code | S21 of the transistors |
| model_noise | tamps_ctrl with the line on VCTL, and one R_b alone | `.noise` of the R_b, then of VCTL at codes 0, 8, 16, 24 and 31, each keeping its op | VCTL noise, the rppd check against 4kTR, VCTL and the levels with the array on at codes 0 and 31 |

The macro's transistor run is split in two. A whole-macro op crawls through the sequencer's gates (37145 equations
and about 335 iterations of gmin stepping a code), while the varactor gates and the groups' sources draw no DC
current. So model_ctrl solves the control chain with the sequencer as transistors, pins and detector as the macro
holds them, and model_macro holds every element on the RF path with VCTL, the three levels and the detector's bias
set from that op at the same corner and code. The detector on RFOUT and the wire loads stay in, because both load
the line at 24 GHz. `python3 -m model.bench --check-split` (bench `model_split` of
`records/model_runs.toml`, outside CI) runs both ways and prints the largest differences of S21 and S11.

The array and coupling decks run at 1 GHz steps, and their admittances are interpolated to the band's 0.25 GHz
steps by a cubic spline over frequency. 24 GHz is one of the measured points.

The array is swept four times over the code range with a 60 mV margin, in 40 mV steps. In the first sweep every
level sits on VSS, and in the others all three levels sit on VSL, on VSM or on VSH as the control chain sets them.
From these we take each node's admittance per finger, first for the fingers on VSS and then for the raised ones. At
a code, node i is the sum over the four groups of its finger count (read from the schematic netlist) times the
finger admittance at that code's VCTL, interpolated by a cubic spline. This is the physics the array is designed on,
since each group's C(V) follows VCTL less its own level. Each code measured at its own levels (`--own-levels`)
agrees better still, but the group model is already well inside the row, so CI leaves that run out.

The sweeps drive all twelve nodes in phase, so each node's current also holds the return current of the other
banks through the shared VSS plane. On the RC extraction that return is far from small (node N6 at tt and VCTL
0.6 V reads 5.97 mS of conductance driven alone and 7.58 mS driven in phase), and the line never drives its nodes
in phase. We therefore split the array's matrix Y into the
in-phase node admittances (its row sums, which the group model gives) and a coupling matrix
K = Y - diag(row sums of Y), whose rows sum to zero. K comes from the coupling deck at five codes and is
interpolated over VCTL by a cubic spline, and at a code the array is diag(group model) + K(VCTL). The coupling
deck needs twelve AC runs a point, because ngspice's `sp` with twelve ports on the RC extraction did not finish one
frequency in four minutes, and each AC run costs about a second of op and setup on this netlist, so a whole matrix
at every sweep point would add about a quarter of an hour a corner.

The control chain runs without the array because its fingers draw no DC current and make every op several times
slower. The noise deck holds the line, and its operating points at codes 0 and 31 must give the same VCTL and
levels within 0.2 mV or the bench fails (7 uV at tt).

## Line network
The line from RFIN to RFOUT is the input DC block (port to line), node N0, inductor 1, and so on to node N11, the
output DC block turned end for end, and the detector tap as a shunt on RFOUT. Because the array couples its nodes,
the line is solved as a nodal admittance matrix on RFIN, N0 to N11 and RFOUT: the array's Y with the route
capacitances on its diagonal, each inductor and DC block stamped between its nodes, and the tap on RFOUT. The
twelve inner nodes are then eliminated (Kron reduction),

    Y_ports = Y_pp - Y_pi Y_ii^-1 Y_ip,    S = (1 - Z0 Y_ports)(1 + Z0 Y_ports)^-1,

which gives the same S-parameters as the ABCD cascade when the array's matrix is diagonal. Each inductor is a series L with the
constant R = 2 pi f_ref L / Q of `spice/tamps_ind.spice`, with L, Q and f_ref read from the line and inductor
netlists. L is the cell's whole series inductance, the spiral (l) plus its two routes (lr), and Q applies to both as
in the netlist. Each node adds its route capacitance from tamps_line, which the floorplan sets. The ports are
50 ohm.
A pi cell here is shunt C, series L, shunt C, so that a lossless cell has cos(theta) = 1 - L C w^2 and a node
between two cells carries both halves.

## Figures
The bench prints these as `name = number`. Relative phase is the lag of S21 behind code 0, unwrapped over codes.

| Figure | Meaning |
|---|---|
| phase_err_max_deg | largest difference of relative phase at 24 GHz, model against transistors, codes 0 to 31 |
| phase_range_deg, il_mean_db, s11_max_db | the model's phase range and mean insertion loss at 24 GHz, worst S11 over 20 to 30 GHz |
| phase_range_circuit_deg, il_mean_circuit_db | the same from the transistor run |
| inl_max_lsb, inl_fit_max_lsb, dnl_max_lsb, lsb_mv | DAC linearity of VCTL, end-point and best-fit |
| vctl_noise_max_uv, rb_noise_max_uv, rb_corner_min_mhz, rppd_noise_ratio | noise inputs of the jitter estimate |
| jitter_max_mdeg, jitter_vctl_max_mdeg | phase jitter per code, worst code, with and without the R_b noise |

The `model_dac` bench (`--dac`) runs the control deck alone and prints the DAC figures, for the dac_dnl row and its
planted fault (one string unit placed as rppd where the sheet has rsil).

Results on the RC extraction of the strip (`signoff sim` with the model code of commit 0caf3b0, runs final_tt,
new_sc2, final_sh and final_fh under /tmp/modelcost):

| Figure | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| phase_err_max_deg | 0.780 | 0.843 | 0.601 | 0.763 |
| phase_range_deg (model) | 224.35 | 204.03 | 204.67 | 238.77 |
| phase_range_circuit_deg | 224.38 | 204.12 | 204.74 | 238.80 |
| il_mean_db (model) | 10.42 | 9.84 | 9.68 | 11.42 |
| il_mean_circuit_db | 10.32 | 9.75 | 9.61 | 11.36 |
| s11_max_db (model) | -15.16 | -14.74 | -14.66 | -15.57 |
| inl_max_lsb | 0.367 | 0.403 | 0.436 | 0.278 |
| dnl_max_lsb | 0.090 | 0.096 | 0.121 | 0.073 |
| lsb_mv | 20.75 | 16.34 | 19.12 | 27.76 |
| vctl_noise_max_uv | 399 | 343 | 475 | 484 |
| rb_corner_min_mhz | 14.1 | 13.7 | 13.5 | 14.7 |
| jitter_max_mdeg | 152 | 150 | 180 | 167 |

## Code window
`python3 -m model.window` (the `model_window` bench of `records/model_runs.toml`) shows where the control chain
puts the codes on the line's phase curve. At the corner it runs at, it takes VCTL and the levels per code from the
control deck, sweeps the array's bias groups from 0.22 V below code 0 to 0.22 V above code 31 (at most VDD - 0.05 V),
measures the whole admittance matrix at six points across that span, and cascades the line at 24 GHz for every
5 mV of VCTL with the levels held at the codes' mean. It writes `window_curve.csv` (phase against VCTL) and
`window_codes.csv` (VCTL and phase per code), and prints the range, the RMS error against the fitted line and the
phase DNL of the codes. `python3 -m model.window --plot RUN...` draws the curves of several run folders, with a
dot at every code, into `doc/window.png`. Since the curve does not depend on the control chain, one run a corner
is enough to try other DAC strings and buffer gains against it, with VCTL per code from the control deck alone.

## Phase jitter
Jitter is an estimate from `.noise`, because ngspice has no periodic noise analysis. We integrate the noise of
VCTL from 1 kHz to 10 MHz. Below 1 kHz the bias noise is a slow drift that looks like a static phase error, and
10 MHz stays below the corner of R_b with its node (the lowest, 16 MHz at tt, is printed), so the bias network does
not filter it there. The VCTL noise is taken at five codes and joined by straight lines. Each node also has its own
R_b noise, 4kTR through the R_b C_node low-pass, which is uncorrelated between nodes. The jitter of a code is

    sigma_phi^2 = (d phi / d VCTL * v_vctl)^2 + sum over i of (d phi / d V_i * v_Rb,i)^2

with both slopes from the model by moving VCTL by 2 mV on all nodes or on one node. The deck checks first that a
lone rppd of the R_b geometry gives sqrt(4kTR) in `.noise`, and the bench fails if it does not. KLU is left out of
the noise deck because it breaks `.noise`.

## Records
`make sweep` runs the model alone (`model_sweep` bench of `records/model_runs.toml`) for 32 codes over 20 to 30 GHz
in 0.25 GHz steps at tt, ss and ff, each at -20, 27 and 85 C at its corner's supply, and at tt and 27 C with 1.08,
1.2 and 1.32 V. `make spread` runs the `model_spread` bench at tt, nominal and with 20 fixed-seed mismatch samples
of the control chain and of the array. The results, with commands, dates and exit status, are in
`records/sweep.md`, `records/sweep.csv`, `records/spread.md` and `records/spread.csv`. Both targets are outside CI
and use at most two cores.

## Run time
On the RC extraction the bench takes 9.3 CPU minutes at tt, 11.5 at slow_cold, 7.3 at slow_hot and 8.0 at fast_hot
(`signoff sim` with the model code of commit 0caf3b0, runs final_tt, new_sc2, final_sh and final_fh under
/tmp/modelcost). At tt the ngspice CPU seconds were model_ctrl 46, model_array 123, model_coupling 93, model_macro
45 and model_noise 250, and the bench prints the wall and CPU seconds of every deck. The whole macro in one circuit
took 1140 s at tt and 1766 s at slow_cold for its 32 ops (wall time under load), against about 45 CPU seconds for
the RF path with KLU. Every analysis of the array costs about 0.8 s of op and setup, which sets the time of the
array and coupling decks (84 and 60 analyses). The noise deck's six ops each crawl through dynamic gmin stepping on
the default solver (about 45 CPU seconds at tt and 65 at slow_cold), since ngspice runs no noise analysis on KLU.
The control and noise decks run on the default solver, and the array, coupling and macro decks on KLU.
