Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the specification and the plan. A
second reading of the plan raised three more cases (rows 10 to 12). Each case below failed on the plan as first
written. The last column names the bench (``signoff/tamps.toml``) or test that covers it. Bench figures in this
table are quoted in the README with the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 32 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Port DC blocks of 0.30 pF reflect on their own (S11 -11.8 dB each), so the line's worst S11 reaches -8.6 dB
       at fast_hot, code 0, 20 GHz.
     - serious
     - Each block is at least 0.9 pF nominal (10 ohm or less at 20 GHz with cap bcs), bottom plate toward the
       port. The blocks and the detector tap are part of the small-reflections model.
     - ``sparam`` at fast_hot (``s11_max_db`` over every code, 20 to 30 GHz); ``tests/test_taper.py`` block plus
       end cell at cap bcs.
   * - 2
     - End cells referenced at 27 GHz with theta_0 of 50 to 52 deg give 171 to 182 deg at slow_cold; m = 4 with
       k_max = 2.5 breaks the small-reflection bound.
     - serious
     - End cells matched at 24 GHz with theta_0 of 54 to 55 deg, k_max within the bound for the chosen m, node C
       ratio of at least 1.85 at slow_cold.
     - ``sparam.phase_range_deg`` at slow_cold; ``varactor.ratio`` at every corner; ``python3 -m model.taper``.
   * - 3
     - A wake from the VSS clamp to code 31 slews about 1 V; at 10 V/us and with unbounded R_b the bias settles in
       255 to 300 ns at slow_cold, past 250 ns.
     - serious
     - Buffer slew of at least 20 V/us at slow_cold, reference within 95% 60 ns after PD release, R_b of 20 to
       30 kohm.
     - ``settle`` at every corner, read at VCTL, the end nodes and the middle nodes; ``startup.iref_60ns_ua``.
   * - 4
     - Code 0 at the buffer's floor falls on a part of C(V) where C does not rise with the code, and the C(V)
       minimum moves about 0.2 V over the corners, so a fixed range reverses phase at low codes.
     - serious
     - Code 0 follows a replica of the varactor device inside the buffer's feedback, placing it at the onset of
       the C(V) rise at every corner. With source, drain and bulk at VSS and the gate at or above 0 V the varactor
       has no accumulation branch, so C rises monotonically over the whole code range.
     - ``varactor`` at every corner (onset and ratio); ``sparam.phase_reversals`` at every corner.
   * - 5
     - The whole C(V) rise spans about 0.3 V, so 5 mV of settling error can be 4 to 6 deg at the steepest slope.
     - serious
     - Split banks with a fixed bias step (row 10) and a project row on the steepest slope.
     - ``sparam.slope_max_deg_per_mv`` at every corner (project row ``phase_slope``, at most 0.6 deg/mV). The row
       is open: the sparam bench on the schematic reads 0.601 deg/mV at slow_cold.
   * - 6
     - At 1.08 V and slow_cold a complementary-pair follower has a dead zone over codes 11 to 23, and so does a
       transmission-gate mux between about 0.42 and 0.65 V.
     - serious
     - The follower reads VCTL and VDET through matched attenuating dividers into a PMOS-input amplifier with a
       replica feedback divider. The mux sits after the dividers, where NMOS switches suffice. The buffer's inputs
       stay between 0.05 and 0.30 V, inside its PMOS pair's range.
     - ``testpin`` at every corner with mismatch; ``follower_dc.err_max_mv`` at every corner;
       ``dac_settle.settle_max_ns`` at every corner.
   * - 7
     - 0 dBm at RFIN on top of code 31 at fast_hot puts about 1.5 V peak on thin-oxide gates.
     - minor
     - Code 31 stays at or below VDD - 0.15 V. The peak is reported.
     - ``p1db.gate_peak_v``.
   * - 8
     - The loss budget assumed a varactor Q of 10 at every code but asked for it only at C_max.
     - minor
     - The varactor bench prints the lowest Q over the code range, and the insertion-loss row is judged on the
       whole line. With the kit's non-quasi-static RF model the lowest Q is below 10 (row 11), so the budget is
       carried by the line's own figure.
     - ``varactor.q_min``; ``sparam.il_mean_db`` at every corner.
   * - 9
     - A testpin bench that carries the whole macro costs about 2 CPU-hours.
     - minor
     - The testpin bench carries only the control chain with the sequencer and the detector, with no inductors,
       and a stand-in for the varactor array as VCTL's load (its bias resistors as drawn, each node's fingers as one
       capacitor), which read the same error as the extracted array within 0.003 mV at tt and slow_cold.
     - ``testpin``; its run time with the stand-in and with the extracted array is in the design notes.
   * - 10
     - Split banks need a terminal for their bias step, but every gate sits at VCTL through the line and every
       source, drain and bulk at VSS, so no step is possible; a single bank gives about 1 deg/mV.
     - serious
     - Part of each bank has source and drain on VSH, a fixed level from the bias block, bypassed to VSS by a local
       cmim. Bulk stays on VSS.
     - ``sparam.slope_max_deg_per_mv`` (project row ``phase_slope``).
   * - 11
     - The quasi-static MOS model leaves the channel resistance out of S21, so a long varactor looks lossless.
     - serious
     - Every varactor runs in the kit's RF mode (rfmode = 1: non-quasi-static channel, gate and substrate
       resistance), in the varactor, sparam and model benches; the gate length was chosen from those runs.
     - ``varactor.q_min``; ``sparam.il_mean_db``.
   * - 12
     - A wake from power-down is tested only at code 31, where the buffer rises straight to its final value.
     - serious
     - The DAC's taps rest at VSS in power-down and the buffer is non-inverting, so every wake rises from VSS. The
       settle bench releases PD at code 31 and at code 0 and reports the larger error.
     - ``settle.wake_err_mv`` at every corner.

Review of the design as built
-----------------------------

After the first cut, the design as built was read again for the faults that the corners, mismatch, the drawn
array and the mode changes would meet. Two of the cases were checked with scratch runs of the project's benches
before the fix.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 32 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - The raised groups are biased by the gate against their own source level, but the settle bench read only VCTL
       and line nodes. After a wake or a full-scale step the levels carried 4.4 mV of error at slow_cold 250 ns
       later, and the wake error of the worst group's bias was 5.8 mV.
     - serious
     - The settle bench judges the gate against VSS, VSL, VSM and VSH at an end node and a middle node. The level
       string that is switched in during normal operation went from 30 to 15 kohm (80 uA at 1.2 V), and the fourth
       varactor group (design notes, "Three bias groups left the slope on a hair when cold") spreads the gate
       charge over three levels.
     - ``settle.wake_err_mv`` and ``settle.step_err_mv`` at every corner; ``settle.level_err_mv`` prints the levels
       alone.
   * - 14
     - ATEST leaves high impedance on test entry and needs about 0.7 us to reach code 0 at slow_cold, which the
       testpin bench never sees because TEST is high from the operating point.
     - serious
     - Fixed. The sequencer holds code 0 until the fifth rising TCLK edge after TEST rises (at least 2.4 us
       at the tester's 0.6 us period), because a real test entry at slow_cold showed ATEST overshooting code 0 by
       about 120 mV and settling within 20 mV only after 1.4 us, so the 0.7 us estimate was short. The testpin bench
       enters test mode with a real TEST edge from normal mode and clocks TCLK through the sequencer's gates at
       every corner with ten mismatch samples; it reads 10.76 mV at worst (fast_hot sample 5), with a stand-in for
       the varactor array as VCTL's load (``signoff sim``, 30 of 30 runs; CI figure in the README).
     - ``logic.failures`` (the hold and every step); ``testpin.err_max_mv``.
   * - 15
     - Magic does not pass rfmode, so an extracted array would run the quasi-static model and hide the channel loss.
     - serious
     - The project signs off on its own extracted netlist: Magic's, with rfmode=1 put back on every finger by
       ``layout/rfmode.py``, which fails unless it finds the schematic's finger count.
     - ``make extracted``; ``signoff/tamps_var.toml`` (DRC, LVS, extraction, ``varactor.q_min``); every bench of
       ``signoff/tamps.toml`` that holds the array runs its extraction.
   * - 16
     - The leaves were grids of devices written by generators, with no wire, and the model wrote the finger counts.
     - serious
     - Every leaf is drawn by hand with wires and bus instances, the generators are gone, and the finger counts are
       typed in from the taper analysis's printed table.
     - The sorted device lines of each redrawn leaf agreed with the old netlist (design notes, "Leaves redrawn by
       hand" and "Line leaves redrawn by hand").
   * - 17
     - The main-function row read the phase from single zero crossings, 8.6 deg per ps of time step.
     - serious
     - Both bursts are correlated with the generator's cosine and sine over 21 cycles.
     - ``system.phase_shift_deg`` at tt, 219.5 deg against the sparam bench's 219.2 deg (CI run of commit 40f5df8,
       extracted array).
   * - 18
     - At ff, -20 C and 1.08 V the slope was expected to exceed slow_cold's 0.601 deg/mV.
     - minor
     - The four-group split holds it at 0.511 deg/mV there on the extracted array (a ``signoff sim`` run of the
       sparam bench at that crossing), and at 0.520 deg/mV at slow_cold in the CI run.
     - ``sparam`` at that crossing, in ``make crossings``; ``phase_slope`` at every corner.
   * - 19
     - The buffer's offset, times its gain of 2.4, put code 31 above VDD - 0.15 V in one of ten samples at slow_cold.
     - minor
     - The DAC's top leg went from 118 to 122 units, which lowered code 31 by 15 mV at slow_cold (worst of ten samples 13.9 mV below the limit).
     - ``ctrl_range.headroom_mv`` (project row ``code31_headroom``), ten samples at every corner.
   * - 20
     - The follower, start-up and detector benches used stand-in loads, and the buffer's margin was shown at one code.
     - minor
     - Each block is fed from the bias block or loaded by its real neighbour, and the buffer loop is read at codes
       0, 16 and 31.
     - ``follower_dc``, ``follower_loop``, ``startup``, ``detector``, ``buffer_loop`` at every corner.

Review of the line as a drawn RF structure
------------------------------------------

Once everything signed off, the project was read again for faults between the parts: the array's extraction, the
corners that the ranges allow, the floorplan and the test modes. Rows 21, 24 and 25 were checked with scratch runs
of the project's benches on the design as it stood, the others by arithmetic from its files.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 32 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - The RF rows ran on a capacitance-only extraction. With resistance, the first array (one 2 um Metal4 VSS bus
       with its pin at one end carrying every bank's return) read a lowest Q of 5.0 on N0, 173.4 deg of phase range
       and 18.86 dB of mean loss at tt.
     - serious
     - The array is redrawn as an RF strip: a Metal5 VSS plane that is also every bypass cmim's bottom plate, ties
       in every bank, gates contacted at both ends on the large banks, a TopMetal2 bar and via stacks per node fed
       at the bank's middle, VSS labelled so that the port node falls at the N5/N6 pair. Both configurations sign
       off on the RC extraction with rfmode restored. Return resistance fell from 4 to 25 ohm to 0.5 to 2.5 ohm
       (design notes). The end banks N0 and N11 are drawn apart, with one stack on one strap and R_b under a
       short bar, so that their fixed wiring fell from 24.5 to 15.1 fF and the N0 ratio is 1.867 or more.
     - ``varactor.q_min`` (N0 and N5, worst printed) at every corner; ``sparam`` at every corner; planted fault
       ``layout_n0_stack_single_cut.patch``. CI run of commit 3c744e0: lowest Q 7.221 at slow_cold, phase range
       204.1 deg or more and mean loss 11.36 dB or less, and the fault caught at a Q of 2.587.
   * - 22
     - The tapered line was larger than its untapered twin (1.06), because the array cost 112 um2 per finger.
     - serious
     - The bypass cmims sit over the finger rows, and they are 26.1 um tall, so that the strip (445.2 um by 60 um,
       38.2 um2 per finger) has its middle banks near the inductors' pitch. The tapered line's outline is 126601
       um2 against its twin's 127212 um2. The taper analysis counts footprints and array area, and keeps m = 4
       and k_max = 2.2 below about 61 um2 per finger. The aim of 30 um2 per finger is not met.
     - ``tamps_var.area_um2``; the datasheet's area table from ``layout/floorplan.py``. CI run of commit
       3c744e0: 26712 um2, and an outline 0.995 times the twin's in the datasheet written from it.
   * - 23
     - The eleven inductor footprints make a row about twice the array's length, so the 50 um routes of
       ``tamps_line`` were too short, and 200 um of TopMetal2 is a third of an end cell's inductance.
     - serious
     - ``layout/floorplan.py`` places the footprints above and below the strip against the node pins. Its route
       lengths give each node's route capacitance and each cell's route inductance (``lr``), which is taken out of
       the spiral's value in ``tamps_line``.
     - ``sparam`` with the floorplan's routes; ``tests/test_floorplan.py``. Both ran in the CI run of commit
       3c744e0 (S11 -14.66 dB or less, every test passed).
   * - 24
     - ss, 1.08 V and 85 C lies inside the ranges and was judged nowhere: 189.5 deg, a varactor ratio of 1.815 and
       a reference at 93.2% 60 ns after a wake.
     - serious
     - slow_hot is a locked corner. The start-up kick lasts until the core is near its current, and the buffer's
       feedback gain rises with temperature (rhigh under rppd), so the code range widens as the C(V) rise does.
       ff, 85 C and 1.08 V joins the crossings.
     - Every bench at slow_hot; ``doc/crossings.md``. CI run of commit 3c744e0 at slow_hot: 204.7 deg, a ratio
       of 1.873 and 99.05% 60 ns after a wake. The crossings at ff, 85 C and 1.08 V met every row (232.8 deg).
   * - 25
     - P1dB was read at code 31 only, with VCTL from a source, and 12 dBm was the top of the search.
     - minor
     - The p1db bench runs the whole macro at codes 0, 16 and 31, and ends each search where a line node's gate
       voltage reaches the kit's thin-oxide limit of 1.65 V.
     - ``p1db.ip1db_dbm`` and ``p1db.gate_peak_v`` at tt. CI run of commit 3c744e0: code 0 compressed at 7.8 dBm,
       and codes 16 and 31 reached the gate limit at 8 and 4 dBm (1.48 and 1.46 V) without compressing.
   * - 26
     - With TEST high and PD low through a supply ramp the sequencer's count and detector select started unknown.
     - minor
     - The bias block's start-up kick, buffered, resets the sequencer as STARTUP until the reference runs.
     - ``logic.reset_unknowns`` (the reset test starts with TEST high and PD low); ``startup.seq_power_up_wrong``
       on both supply ramps at every corner. Both read 0 in the CI run of commit 3c744e0.
   * - 27
     - The datasheet's phase against supply had equal least and greatest values, because only tt was swept in supply.
     - minor
     - ``make sweep`` also runs ss at 1.32 V and ff at 1.08 V.
     - ``records/sweep.csv``; the datasheet's supply table. ``make sweep`` of 2026-12-24T15:30Z gives least and
       greatest slopes from ss and ff at 27 C (6.4 and 18.7 deg/V at code 0).

Review of the line made real
----------------------------

With four corners and the RC-extracted strip signed off, the whole project was read again, with a clean-clone CI run,
the sparam runs' S-parameters read by a separate script, ctrl_range and testpin at the ss, bcs-passive, -20 C, 1.08 V
crossing, and scratch ops of the line and of the control chain with and without the sequencer.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 32 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - A CI run took 6291 s against the 7200 s after which a submission does not land. signoff started the model
       bench behind the test pin's 40 samples, and every whole-macro op spent over 200 iterations of gmin stepping on
       the sequencer's gates while it factored the extracted array's 37145 equations.
     - serious
     - The locked rows stand longest bench first. The sparam, p1db and varactor_range benches and the model's macro
       deck solve the control chain with the sequencer in its own circuit and bias the RF path from its op, which
       is exact at DC. Source stepping for the array's ops where it converges, one two-port sp a point in the
       varactor bench, the start-up bench's wake copy in its own circuit, shorter system bursts, the test pin at
       reltol 1e-3, and the model's array decks at 1 GHz steps. Each cut was run against the old deck (design
       notes). ``make main`` runs its four benches side by side.
     - The README's CI time and ``make main`` time; per-bench CPU times of the CI run in the design notes. CI run
       of commit 80ee5f2: 1224 s on 8 cores and 8864 ngspice CPU seconds, against 6291 s before; ``make main`` 345 s on a
       fresh clone of commit a0b0050.
   * - 29
     - The code-to-phase map was even only at tt: an RMS error against the fitted line of 2.34 deg at tt, 2.00 at
       slow_cold, 4.50 at slow_hot and 9.80 at fast_hot, with steps from 2 to 9 deg at fast_hot.
     - serious
     - The buffer's gain is 2 from two rppd resistors, the replica runs at twice the density, and the DAC string's
       units are half rppd and half rsil with wider end steps, so the window follows the C(V) rise over process,
       temperature and the passive corner. The rows phase_rms_error (2 deg) and phase_dnl (0.5) hold it.
     - ``sparam.phase_rms_error_deg`` and ``sparam.phase_dnl_lsb`` at every corner; ``doc/crossings.md``.
       CI run of commit
       80ee5f2: RMS errors of 0.66, 1.15, 1.26 and 1.00 deg and DNL of 0.197, 0.305, 0.366 and 0.297 at tt,
       slow_cold, slow_hot and fast_hot, with ranges of 213.3, 207.6, 205.7 and 217.7 deg.
   * - 30
     - At ss with bcs passives, -20 C and 1.08 V code 31 read 1.003 to 1.026 V, 73 to 96 mV over VDD - 0.15 V, and
       ctrl_range was not among the crossing benches.
     - serious
     - The gain no longer follows the passive corner (row 29), and ctrl_range with ten samples runs at every
       crossing. ff at 85 C and 1.08 V now reads a varactor ratio of 1.848 against 1.85 there, which is listed.
     - ``ctrl_range`` at the crossings: 10.8 mV of headroom at worst at ss with bcs passives (``doc/crossings.md``);
       ``code31_headroom`` at slow_cold. CI run of
       commit 80ee5f2: 6.10 mV at worst at slow_cold under mismatch.
   * - 31
     - The testpin row compared ATEST with VCTL only, so a sequencer that stalled or skipped codes as transistors
       read met.
     - serious
     - The testpin bench reads the DAC tree's bits at each read and prints ``code_errors``, held at 0 with and
       without mismatch. The planted fault ties the sequencer's STARTUP high, which holds the count in reset.
     - ``testpin.code_errors`` at every corner and sample; the fault ``seq_startup_tied_high`` (31 wrong reads in
       every run on a patched copy, while the testpin row still read 3.1 mV at worst). CI run of commit 80ee5f2:
       0 wrong reads in all 44 test-pin runs, and the fault caught.
   * - 32
     - The loss varied by 7.1 dB over the codes at 24 GHz, and no figure reported it.
     - minor
     - The datasheet gives the RMS phase error, the DNL, the RMS amplitude error and the loss over the codes at
       each corner.
     - The datasheet written from the CI run of commit e734de8.
   * - 33
     - The follower's phase margin was judged at VDD/2 only, where its loop gain is highest.
     - minor
     - follower_loop also breaks the loop at code 0's and code 31's VCTL, taken from a DAC and buffer in the same
       deck, and prints the worst margin.
     - ``follower_loop.pm_deg`` at every corner. CI run of commit
       e734de8: 51.25 deg at worst, at fast_hot (row 34).
   * - 34
     - The feedback ratio came from a run driven at VCTL, bootstrapping the input gate load; margins read 13 to
       17 deg high.
     - serious
     - Double injection at the divider top, input at AC ground.
     - ``follower_loop.pm_deg``; ``tests/test_follower_loop_break.py``.
   * - 35
     - Detector figures were read before VDET settled; the README had VDET read one period after edge 36.
     - minor
     - Both now say when VDET is read, and that ATEST needs over one 0.6 us period at slow_cold.
     - The datasheet and README.
