# Design notes

Short notes of what failed on the way, with its cause and the fix. Figures name the run that made them.

## Varactor loss was invisible in the quasi-static model
A first C(V) sweep of sg13_lv_nmos (L = 0.25 um, ten 1 um fingers, source, drain and bulk at VSS) gave a C ratio of
2.9 and a Q of 40 to 100 at 24 GHz with the kit's default model (rfmode = 0). The same device in the kit's RF mode
(rfmode = 1, the non-quasi-static PSP card with gate and substrate resistances) gave a Q of only 2.6 to 5. The
default model leaves the channel's distributed resistance out, so a long gate looks free. Every varactor now runs
in RF mode, and the gate length and finger width were chosen from RF-mode runs (scratch ngspice runs at tt, 24 GHz,
small-signal admittance of one device).

## No accumulation branch in the code range
The plan expected C to fall with rising gate voltage below the C(V) minimum. With source, drain and bulk at VSS and
the gate at or above 0 V, the device is in depletion at 0 V and C rises monotonically from there, so no code can
reverse the phase. What remains of the hazard is a flat stretch below the onset, where a code step would change C
by almost nothing. Code 0 therefore follows the onset through the replica in the buffer's feedback.

## Multi-finger varactors lost too much
Devices of 10 um total width with 3 to 10 fingers had a Q of only 3 to 5 at 24 GHz in RF mode, almost whatever the
gate length, which would have cost 14 to 16 dB for 200 deg. Single 2 um fingers (L = 0.19 um) repeated as instances
give a ratio of about 2.1 and a lowest Q of 7 to 9. The first array held 598 of them.

## Two bias levels were not enough when cold
Splitting each bank between VSS and one raised level left the steepest slope at 0.65 to 0.8 deg/mV at slow_cold,
where the subthreshold C(V) is steepest. A third level (VSM, half of VSH) brought it to about 0.6 deg/mV.

## VSH and VSM must stay put through a wake and a code step
The first VSH was a divider behind a power-down switch, and the first VSM a 2 x 40 kohm divider inside the varactor
array. With about 9.5 pF of bypass cmim on each level, a divider that is off in power-down takes microseconds to
recover after a wake, while the settle bench watches only VCTL. Both levels then came from one always-on rppd string
of 1.2 Mohm in the bias block. The whole-macro transient then showed the next problem: a full-scale code step moves
the gate charge of the raised fingers into their bypass, which kicked VSH by tens of millivolts, and through about
240 kohm it took microseconds to return (VSH read 0.357 V instead of 0.333 V 1 us after the step). The fix is a
second string of the same 36-unit ratio at 30 kohm, switched in when PD is low. It gives 6 kohm at VSH and 3.6 kohm
at VSM, so the kick decays with a time constant of about 60 ns. It costs 40 uA in normal operation, while the
1.2 Mohm string alone holds both levels through power-down. The system bench now reads the phase 250 ns after the
step against its settled value (project row phase_settle, at most 3 deg).

## Sign slip in the model's varactor loss
The shunt admittance was first written as jwC(1 + j/Q), which is a negative conductance and showed the line with gain.
It is jwC(1 - j/Q), and a test that |S21| < 1 guards it.

## Detector current
The 0.13 um square-law device drew about 25% more than its diode replica because its drain sits higher (DIBL), which
put the detector at 46 uA at tt. A quarter-size mirror of IB and a 30 kohm load bring it to 30 uA at tt.

## Bias start-up too slow with long devices
With 4 um core NMOS the reference reached only 44% of its current 60 ns after PD release. Devices of 2 um (NMOS) and
1 um (PMOS) give 99%.

## Buffer input pair in triode at fast_hot
With VDAC at 55 mV the PMOS pair went into triode and the loop stopped regulating. A smaller pair, a wider NMOS mirror
and a matching second-stage device, so that the first stage's output sits lower, fixed it.

## Replica leakage in power-down
The buffer's replica with its drain on VDD leaked 0.6 uA in power-down at fast_hot. A drain switch stops it, but a
strong switch kicked VCTL to 0.24 V on a wake, so the switch is a weak 1/0.5 um device (0.1 uA, 93 mV kick that
dies out well inside the settling window).

## Loop gain of a loop inside a cell
A testbench cannot break a loop inside a leaf. The buffer has a small rppd link at its break point, and the loop bench
injects across it (double injection), adding the link's current back from an identical copy.
The follower has no such link: its bench turns a series source at the top of its feedback divider into two
currents set by that resistor's admittances, taken from copies of it.

## Follower input near 0 V
With its gate near 25 mV the follower's PMOS pair went into triode because its NMOS load held the drain at 0.45 V.
The pair's bulk moved to VDD and the loads' Vgs was lowered. The sg13_lv_nmos loads have a gm/gds of only 30 to 40,
so a simple mirror left 6 mV of systematic error, and a low-voltage cascode was added.

## Follower nulling resistor
A 3 kohm nulling resistor was below 1/gm2, which put the zero in the right half-plane and left 31 deg of margin with
the 50 pF tester load. 40 kohm, near (1 + CL/Cc)/gm2, read 66 to 81 deg on a bench whose feedback ratio was
bootstrapped; the loop's own margins, 51 to 66 deg, are in "The follower loop's feedback ratio was bootstrapped".

## Measures in control loops
A meas inside a .control loop prints every intermediate value, and signoff judges each printed name. The benches read
waveforms by index after linearize instead.

## Code 31 above VDD - 0.15 V at slow_cold
The first whole-macro sparam run at slow_cold put code 31 at 0.935 V against 0.93 V. The replica follower's body
effect makes VCTL's span about 1.2 times 2 VDAC rather than 2 VDAC. The DAC's top leg went from 111 to 118 units,
which takes code 31 down by about 28 mV and costs a few degrees at the top of the range, where the phase slope is
small.

## The sparam bench ran out of memory
Each op and sp plot of the whole macro holds every node, and 32 codes of both reached 10.7 GB at fast_hot before
ngspice stopped. The bench now drops every plot once its data are written.

## Phase read from one zero crossing
The first phase-settling figure compared single zero crossings of RFOUT in two bursts and read 8.64 deg, which is
exactly 1 ps at 24 GHz. Bursts at 3.0, 3.25 and 3.75 us gave the same crossing to within 1e-9 deg, because in a
quiet circuit ngspice repeats the same time steps, while the burst just after the step took other steps. The bench
now correlates RFOUT with the generator's cosine and sine over 21 cycles and takes the angle between the two
bursts, which gave 0.78 deg at tt (system bench, schematic). The phase range is still read from crossings, and it
agrees with the sparam bench within about 3 deg.

## Operating points by transient fallback
The first whole CI run noted that the operating points of the sparam, settle and testpin benches converged only by
ngspice's transient fallback, which can leave a node unsettled. Their figures agree with each other and with the
block benches (VCTL per code from sparam matches the settle bench's final values), but the DC convergence of the
whole control chain has not been made direct yet. It stands in the pending list.

## Leaves redrawn by hand
The DAC, the buffer, the bias block and the test-pin follower were first written as grids of devices with a label on
every pin. They are now drawn as schematics with wires, and the repeated units are bus instances: the DAC's
unit string, top and bottom legs and each level of its switch tree, both 36-unit level strings of the bias block,
the three 12-unit dividers of the follower and its four source units. The sheets of the buffer and the bias block
are in `doc/tamps_buf.png` and `doc/tamps_bias.png` (`make sheets`).

Nothing was resized or reconnected. After `make netlist`, the device lines of each new netlist (lines starting with
X, C, R or M, instance name dropped, sorted) were compared with those of the netlists made from the old sheets:

```
norm() { grep -E '^[XCRM]' "$1" | cut -d' ' -f2- | sed -E 's/([A-Za-z_][A-Za-z0-9_]*)\[([0-9]+)\]/\1\2/g' | sort; }
for c in tamps_dac tamps_buf tamps_bias tamps_atest; do diff <(norm old/$c.spice) <(norm build/netlist/$c.spice) && echo "$c identical"; done
```

Here `old/` held the netlists of the generated sheets. All four agreed line for line (104, 23, 88 and 69 device lines), and so did the port order of each `.subckt`.
The `sed` step is there because xschem names a bus element with brackets: the string taps that were v1 to v35,
f1 to f35, T0 to T31 and C_1 to F_11 are now v[1] to v[35] and so on, in the same places along each string. No
other net changed its name, and no bracketed name collides with a plain one in the new netlists. The tree nodes of
the DAC (N1_0 to N4_1) keep their old names, as explicit lists on the bus labels.

## Three bias groups left the slope on a hair when cold
With the banks in thirds on VSS, VDD x 5/36 and VDD x 10/36 the sparam bench read 0.601 deg/mV at slow_cold. The
slope against code has one hump per group (codes 4, 13 and 23 at slow_cold), and the hump of the group on VSS is the
highest because its rise is the steepest when cold. Moving the levels or changing the split of three groups did not
get below about 0.56 deg/mV in a lossy cascade fed with single-finger C(V) from ngspice (a scratch script that
reproduced the sparam bench's 0.606 deg/mV and 235 deg at slow_cold within 1%). A fourth group spreads the humps:
source and drain on VSS, VSL (VDD/9), VSM (2 VDD/9) and VSH (VDD/3), a quarter of each bank on each, with the odd
fingers on the raised groups. The taper analysis then asks for 600 fingers (38 at N1 and N10 instead of 37). The
sparam bench on the schematic read 0.491 deg/mV at slow_cold (range 219.3 deg, S11 -16.34 dB, IL 8.50 dB) and
0.484 deg/mV at ff, -20 C and 1.08 V (range 224.2 deg), against 0.601 and 0.581 before.

## The varactor ratio was read over a fixed window
The varactor bench took the bank's C ratio between its onset and 0.5 V above it. The control range is wider than
that at fast_hot (VCTL from 0.19 V to 0.84 V) and starts below the bench's onset, so the window read 1.77 where the
code range gives more. The row is now read by its own bench, which sets code 0 and code 31 through the real control
chain and bias block and sweeps bank N0 between the two VCTL levels. The old window ratio is still printed by the
varactor bench as ratio_500mv. With four groups the code-range ratio at fast_hot read 1.864 on the schematic, which
meets the 1.85 floor with little to spare, because the top group is only partly on at code 31 when hot.

## The raised levels settled too slowly after a wake
Once the settle bench judged every group's bias (the gate against VSS, VSL, VSM and VSH, at N0 and N5), the wake
error at slow_cold read 5.76 mV (step 4.97 mV, levels alone 4.43 mV) with the 30 kohm level string. The gate charge
of the raised fingers is dumped into the levels' bypass on every large VCTL move, and the string brings them back
with a time constant of about 60 ns. Halving the string to 15 kohm (80 uA at 1.2 V) gave 2.52 mV on wake, 1.15 mV on
a step and 1.42 mV on the levels alone at slow_cold, with the four groups in place.

## The test follower's input floated in normal mode
The operating point of every whole-macro bench fell back to ngspice's transient op at slow_cold, and the sparam bench
there took over 30 minutes. The log named a singular matrix in the follower's feedback string: in normal mode the
follower's inverting input sees only a gate and an off mux switch, so it floats. A small PMOS now parks that input at
VDD while the test enable is low, which also keeps the off pair's inputs defined on silicon. The operating point
then converged by gmin stepping without the fallback. A scratch sparam run at slow_cold with the fallback had
finished 13 of 32 codes after 30 minutes on a loaded machine, and the same run without it took 15 minutes.

## Phase shift in the whole-macro transient
The system bench read the phase shift between code 0 and code 31 from single zero crossings, which resolve only about
1 ps (8.6 deg). It now correlates each burst with the generator's cosine and sine over 21 cycles, as the settling
figure already did, and read 233.72 deg at tt against the sparam bench's 233.6 deg.

## Line leaves redrawn by hand
tamps_var, tamps_dcblk and tamps_det were once written by a Python generator as grids of devices with a label on
every pin. They are now drawn by hand, with wires, the twelve varactor banks in line order and the finger counts
typed in from the taper analysis table (`python3 -m model.taper`). No size or connection changed. To check this, we
took the device lines of each leaf's netlist before and after the redraw, dropped the instance name and sorted them:

    diff <(grep -E '^[XCRM]' old/CELL.spice | cut -d' ' -f2- | sort) \
         <(grep -E '^[XCRM]' build/netlist/CELL.spice | cut -d' ' -f2- | sort)

The sorted device lines agreed exactly for all three leaves (670 lines for tamps_var, 19 for tamps_det, 1 for
tamps_dcblk), and so did the port order of each subcircuit. The two output devices of the detector's mirror are now
one bus instance, so they are named M8[1] and M8[0] instead of M8 and M9.

## Benches fed from the real blocks
Some block benches used stand-ins where the macro has a real neighbour. The follower benches now take their bias
current from the bias block's IB_ATEST, which gives 7.1 uA at slow_cold and 16.6 uA at fast_hot rather than an ideal
10 uA. The detector bench takes IB from IB_DET and carries the test follower in normal mode on VDET, wired as in the
control chain (VDET's divider hangs from it with its bottom switch open, and the mux passes its tap to the pair's
gate). The buffer's loop is read at codes 0, 16 and 31, with the code set through kit cells and the DAC, and the
worst of the three is the row's figure; at every corner the margins of the three codes lie within 3 deg of each
other.

## Code 31 under mismatch
The ctrl_range bench runs the control chain at code 31 with the varactor array as the buffer's load and reads VCTL
at the end of a 2 us transient, because the chain's operating point only converges by ngspice's transient fallback.
Over 10 mismatch samples at slow_cold, VCTL at code 31 lies between 0.900 and 0.931 V (sigma 8.8 mV), so one sample
sits 1.3 mV above VDD - 0.15 V. VDAC varies by only 0.4 mV (sigma), so nearly all of the spread comes from the
buffer's input offset multiplied by its gain of about 2.4 to VCTL.
The DAC's top leg then went from 118 to 122 units, which moves code 31 down by about 15 mV at slow_cold. The same
ten samples then read between 13.9 and 45.1 mV of headroom (ctrl_range bench, slow_cold, schematic array), and
the CI run of commit 40f5df8 on the extracted array read 13.9 mV at worst. The parked follower input made the
chain's operating point converge directly, so the figure no longer depends on the transient fallback.

## The drawn array has less capacitance than its schematic
The schematic runs the kit's MOS model with pre_layout = 1, which adds an estimated gate fringe and overlap to every
finger. The extracted array runs with pre_layout = 0 and carries the drawn wiring instead, 7 fF on N0 up to 31 fF on
N5 and N6 (against 3.4 to 8 fF estimated before the layout). The N0 bank then read 42.7 fF at the onset and 83.5 fF
0.5 V above it, against 50.3 and 96.7 fF on the schematic, and its lowest Q rose from 8.5 to 10.5 (varactor bench,
tt). On the whole line this took the phase range at tt from 233.6 to 218.6 deg and the mean insertion loss from
8.97 to 7.13 dB, and moved the worst S11 from -16.6 to -14.1 dB (sparam bench, tt, extracted array).

## Magic's GDS of the array
Magic writes the rppd without EXTBlock (111/0), and the LVS then finds no resistor at all, so `make layout` copies
each rppd cell's pSD onto EXTBlock with KLayout. A substrate tie drawn as a bare ptapc stripe failed Cnt.c and
Cnt.g2, because the cuts sat at the edge of the diffusion. The stripe now has ptap diffusion and Metal1 drawn
0.2 um beyond the contact area. `make plot` renders the array to doc/tamps_var_layout.png.

## Corner crossings
The specification's corners pair slow with cold and fast with hot, so `make crossings` runs each block's shortest
bench once at the other crossings that the supply and temperature ranges allow: ss at 85 C, ff at -20 C and 1.08 V,
ss at 1.32 V, and each process corner against the opposite passive corner (ss with res and cap bcs, ff with res and
cap wcs, each at its own corner's supply and temperature). The first three move slow_cold or fast_hot with `--at`.
The last two need corners of their own, which sit in `crossings/tamps_crossings.toml` so that CI's loop over
`signoff/*.toml` never runs them. The table in `doc/crossings.md` is written from the logs by `crossings/collect.py`
and holds signoff's own verdicts.

On the schematic, two rows were missed. The varactor ratio read 1.778 at ff with wcs passives, which is the same
miss as fast_hot's 1.77, since the passive corner moves it by only 0.01. The bias block's reference reached 92.5%
of its final value 60 ns after a wake at ss and 85 C, against 95%. Note that the sparam bench at ss and -20 C takes
about 3.8 minutes a code at 1.32 V and with bcs passives, because the operating point of every code falls back to a
transient one, once for its op and once more inside sp. In the first run signoff stopped both at its 30-minute
time-out after 8 of the 32 codes, where the steepest phase slope so far was 0.593 deg/mV at 1.32 V (codes 2 to 3)
and 0.596 deg/mV with bcs passives (codes 4 to 5). The crossings configuration now sets patience = 6, and the two
runs were started again.

Once ss, 1.08 V and 85 C became the locked corner slow_hot, it left the crossings, and ff at 85 C and 1.08 V, the
fast and hot case at low supply, took its place (`--corner fast_hot --at vdd=1.08`). The old crossing's make
variable had also been overwritten by the model sweep's variable of the same name (`ss_85c_where`), so its runs
would have gone to signoff without the crossings configuration. A test of crossings/collect.py now expands every
crossing's command through the Makefile and checks that it names that configuration.

## The drawn fingers carry less capacitance than the schematic's
The schematic runs the kit's MOS model with its pre-layout fringe, about 3.9 fF per finger at mid-range with the
bypass in series. The extracted array runs without it, and a finger then gives 2.99 fF plus 0.45 fF of strap wiring
on its line node (N0 bank, varactor bench, tt). With the 600 fingers sized from the schematic, the sparam bench on
the extracted array read a phase range of 197.5 deg at tt, 200.8 deg at slow_cold and 195.8 deg at fast_hot, and an
S11 of -14.4 to -14.9 dB, because every node sat about 14% below its design C. The taper analysis now divides each
node's mid-range C by the drawn finger with its wiring, which asks for 700 fingers (20 at N0 up to 87 at N5). On the
extracted array that gave 222.8 deg, -16.25 dB, 7.41 dB and 0.520 deg/mV at slow_cold, and 217.4 deg, -16.63 dB,
7.47 dB and 0.403 deg/mV at fast_hot (sparam bench, scratch runs before the commit). The small banks' finger pitch
is opened up so that their three bypass cmims still fit beside the fingers.

## Benches trimmed to fit the CI time
With 700 extracted fingers in every bench, one test-pin sample took about 6 CPU minutes and the detector bench about
20, so a whole sign-off would have needed close to an hour on 8 cores. The test-pin bench now runs at reltol 1e-3
with a 20 ns step (two samples at tt agreed within 0.06 mV with the project-wide 1e-4 and 10 ns), the settle bench
gives each event 1 us instead of 1.5 us, the detector steps every 40 ns instead of 80 ns, and the C(V) sweeps use
20 mV steps (varactor) and 16 points over the code range (varactor_range). The varactor bench left the macro's
configuration, where no row reads it, and stays in the array's own.

## CI time after the test-pin fix
The CI run of commit 3e60b38 (clean clone, empty HOME, 8 cores) took 1865 s, of which the macro's sign-off took
1756 s and its planted faults 91 s. signoff starts the benches in the order of the locked rows, so the three sparam
runs (985 to 1111 s each under the full load) held three cores from the start, the model bench could only start
after 1100 s and ran to 1712 s, and the varactor_range bench, whose project row comes last, ran its three corners
one after another to 1752 s. Two trims followed, with the same figures in scratch runs (`signoff sim`, all three
corners): the sparam bench's ops skip the plain Newton try (`noopiter`) and go straight to the gmin stepping that
every op of the macro needs, which took a quarter off each code (78 s to 60 s for three codes at tt, the same VCTL
to 1 uV), and the varactor_range bench reads the N0 bank at code 0 and code 31 only, since its row is the ratio of
the two; it took 35 to 44 s a corner instead of 215 to 265 s. The array's own varactor bench still sweeps C(V).

## Floating switch nodes in the test follower's dividers
In normal mode the two series switches at the foot of the VCTL divider (SEL, TEN) and of the follower's feedback
divider (TEN, TEN) are both off, so the node between them floats on leakage alone. Every operating point of the
macro then needed gmin stepping, and at some codes dynamic and true gmin stepping both failed and only source
stepping converged. That made each code of the sparam bench cost about 30 s for its op and as much again for the op
inside sp. Each of these two feet is now one switch (SEL selects VCTL only in test mode), which keeps the two
dividers matched, and the VDET divider keeps its pair (SELB, TEN) at twice the width so that its on-resistance
matches one switch. Its middle node is held by the SELB switch in normal mode. In a scratch run of three codes at tt
the op and sp took 73 s against 107 s before, with the same VCTL to 1 uV and no source stepping.

## Transients on KLU
ngspice's KLU solver runs the transient benches in about half the time of its default sparse solver, with the same
figures. On a 4 us piece of the test-pin bench at tt it took 21 s against 44 s and read the same error to 1 uV, and
the settle, startup, system, detector and power benches at tt printed the same figures as the CI run of commit
40f5df8 (signoff sim runs, with the divider change above; varactor_range, an AC bench, also read the same ratio). The sp analysis is slower on KLU (164 s against 107 s for three codes), and KLU breaks
.noise, so only the transient decks set it.

## ATEST overshoots code 0 after test entry
The sequencer was first planned to hold code 0 for two TCLK periods, from the estimate that ATEST reaches code 0
within 20 mV about 0.7 us after TEST rises at slow_cold. With a real test entry (testpin deck at slow_cold, no
mismatch, TCLK stopped after entry) ATEST slews up from 0 V at about 0.55 V/us and crosses code 0 after 0.7 us,
but the follower's feedback divider lags ATEST during the slew, so ATEST overshoots by about 120 mV and comes
back within 20 mV only 1.4 us after entry, and within 5 mV after 1.6 us. Entry from code 21 and from code 0 gave
the same waveform. With two held periods, code 0 read 63 mV high at the end of its window. The sequencer now
holds code 0 for four periods (the count's reset is released on the fourth TCLK edge), which gives at least
2.4 us at the tester's 0.6 us period and costs 1.2 us of test time.

## Timestep failures in the test-pin transient
With the sequencer's cells switching at every TCLK edge, the test-pin transient stopped with "timestep too small"
(step 2.5e-20 s) at random edges. The node that ngspice named changed from run to run (a node of the varactor
array, the supply branch, pdb, a sequencer node), and nine option sets tried in the previous session each stopped
at some edge. Two findings settled it:

- With `set ngdebug`, ngspice reports that the solution is NaN ("non-convergence, node ... is nan"), and the node
  it names is only the first one of the list. The kit's MOS model, run through OSDI, evaluates each Newton
  iterate at the previous iterate, so once one iterate is NaN every smaller step starts from it and fails too.
  The same stop came with a buf_8 and two kit flops alone on a repeating clock, at one edge in several hundred.
- The stops came at or just after the corners of the clock's edges, and only with repeating sources. In scratch
  runs of the bench (3 corners, 10 samples each), a periodic pulse for TCLK stopped 13 of 30 runs with trapezoidal
  integration and `rshunt`, and 4 of the first 24 with `cshunt` of 1 fF; a pwl with `r=` and a corner every
  0.2 ns stopped 3 of 30 with neither, 6 of 30 with `rshunt`, and 3 of 30 with `rshunt` and trapezoidal
  integration. A pwl with every corner of every edge
  written out ran 30 of 30 through with trapezoidal integration and `rshunt` (scratch run), and again 30 of 30
  with neither, on the project's gear and reltol 1e-4 (`signoff sim ... testpin`, scratch run before the commit).
  Repeating sources place their breakpoints by their own arithmetic, so the steps near a corner are not the
  ones that a written-out corner gives; we did not find the exact step that produces the NaN.

The bench's TCLK is now written out, one line a period, by `benches/tester_clock.py` at `make netlist`, and TEST
has its single edge written the same way. The other transient benches already drive their pins with written-out
pwl sources. In the same session the varactor array in this bench became a stand-in (its bias resistors as drawn
and each node's fingers as one capacitor), because 30 transients of the 700 NQS fingers took about 6 CPU minutes
each; the runs that compare the two are in the note below.

## A stand-in for the array in the test-pin bench
The test-pin row asks for 30 runs, and with the extracted array (700 NQS fingers) as VCTL's load one run took
377 s at tt against 120 s with a stand-in (scratch runs, two at a time). The stand-in keeps each node's 24 kohm
rppd R_b as drawn and puts the node's fingers at their extracted mid-range capacitance (3.44 fF each, with strap)
as one capacitor; each bias line's twelve bypass cmims become one cmim of the same area behind one rppd twelve
times as wide. Without mismatch the two read the same error: 0.96797 mV with the array and 0.96796 mV with the
stand-in at tt, 1.2197 mV and 1.2176 mV at slow_cold, with the same VCTL span (571.26 and 508.33 mV), from the
written-out TCLK deck (`signoff sim ... testpin --samples 0`, scratch runs before the commit). The settle,
buffer_loop, ctrl_range and system benches keep the extracted array as VCTL's load.

## The count skipped codes in the transistor-level transient
In the first test-pin run at tt that finished, the count stayed at code 5 over one TCLK edge, later moved from 16
to 19 in one edge, and reached code 31 one window early, so the detector was already selected when code 31 was
read (619 mV error). The Icarus benches passed on the same gates, because their flops have no delay. The
synthesised netlist had TCLK from the pad, with its 1 ns edge, on every flop, so the flops switched at different
points of the edge and a fast neighbour's new output reached a slower flop's input inside its hold window. TCLK now
reaches the flops through one sg13g2_buf_8 instantiated in the RTL, so every flop sees one sharp edge. The routed
block from the stock flow has its own clock tree and hold repair, and STA does not see this case because it times
the flow's netlist, not the one that make logic writes.

## Port order of the synthesised sequencer
read_slang put D ahead of CODE in the module header that Yosys writes, and `splitnets -ports` renamed each bus bit
into a port of its own (`\D[0]`), so the gate-level netlist no longer fitted the testbench or the SPICE instance.
Without the Liberty read as a library, `check` also took every cell output for undriven. The synthesis script now
reads the RTL with `read_verilog -sv`, reads the Liberty with `read_liberty -lib`, and leaves the buses whole. The
SPICE converter takes the port order from the netlist's header, lowest bit first.

## The stock power grid on a small core
At 30% utilisation the sequencer's core was 50.4 um wide, and the platform's power grid stopped with PDN-0185,
because its TopMetal1 straps need about 54 um. At 20% the core is 61 um wide and the grid is built. The routed
block has no router, antenna or electrical violation. The kit's DRC deck on its GDS reports only the global
density and fill-coverage rules (15 items), which belong to the finished chip after its fill, so the flow script
prints them apart from the violation count.

## The model's control ops on KLU
With `.option klu noopiter` the operating point of the control chain with the array at codes 0 and 1 took 40 to
150 s, against about 8 s on the default solver. The model's control, noise and macro decks now run without KLU,
and only its array deck keeps it (0.75 s a point instead of 6 s). The control deck also leaves the fingers off
VCTL, since they draw no DC, and the noise deck, which holds the whole line, fails the bench unless its VCTL at
codes 0 and 31 agrees within 0.2 mV (it agreed within 4, 1 and 10 uV at tt, slow_cold and fast_hot).

## .noise without an AC source
`.noise v(vctl) vdd` stopped with "ac input not found", because vdd carried no AC value. The noise deck's supply
now has `ac 1`, which changes neither the op nor the output noise. A resistance read into an ngspice vector was
also lost at `destroy all` before it was printed, so it is now kept in a string variable.

## The sequencer started unknown when powered up in test mode
The count and the detector select were reset only by TEST low or PD high. A part powered up with TEST already
high and PD low started with both unknown, and a detector select of 1 would have put VDET on ATEST for the whole
test. The bias block's kick node is high from the first millivolts of the supply until the reference runs, so it is
now buffered by two small inverters in tamps_bias and brought out as STARTUP, which holds the sequencer's reset
like TEST low does. The Icarus reset test now starts with TEST high and PD low and only STARTUP pulsing, and the
self-checking bench starts the same way; on the old RTL (reset from TEST and PD alone) they read 34 unknown outputs
and 76 failures (scratch runs). At transistor level the startup bench powers two copies of the sequencer from its
slow and fast ramps with TEST following the supply and PD low, and prints the number of wrong tree and select
bits at the end (`seq_power_up_wrong`, 0 at tt in a `signoff sim` run). The routed block keeps its slack (0.61 ns
slow and 0.137 ns fast, flow bench, `signoff sim`).

## P1dB through the control chain
The first P1dB bench drove the line alone at code 31, with VCTL from a source through 1 kohm, and printed the top
of its search (12 dBm) when it found no compression. It now runs the whole macro at codes 0, 16 and 31 with the
code pins driven through 100 ohm, so VCTL and the levels come from the control chain and the bias block. Each code
gets a 24 GHz tone stepped through -10, 4, 8 and 12 dBm, 0.3 ns a level and 4 ps steps at most, and RFOUT's amplitude is read by
correlation with the carrier over the last three cycles of each level. The search ends at the last level whose
largest gate voltage on any line node stays below 1.65 V, the thin-oxide VGS limit of the kit's process
specification (section 2.1). A code with no 1 dB compression below that level prints the level as a lower bound.
On the RC-extracted first array at tt, code 0 compressed at 6.4 dBm with a gate peak of 1.12 V and code 16 reached
the gate limit above 8 dBm without compressing (scratch run, which timed out at 30 minutes in code 31). Each code
takes about 11 minutes on that netlist, so the bench has a time-out of its own.

## Two operating points a code in the sparam bench
On the RC-extracted array the sparam bench took 80 s a code at tt, and each code solved its operating point twice:
once in `op`, to read VCTL, and again inside `sp`. With `.option keepopinfo` the sp analysis keeps its operating
point as a plot, so VCTL is read there and the separate op is gone. Three codes took 147 s instead of 242 s, with
the same VCTL and S-parameters to every printed digit (scratch runs at tt). KLU made the same three codes slower
(368 s).

## The reference woke too slowly when hot
At slow_hot (ss, 1.08 V, 85 C) the startup bench read 92.9% of the reference's final current 60 ns after PD
release, against the 95% of bias_wake. The start-up kick (MS3) was cut by MS2 as soon as ng reached about 0.3 V,
well short of its final 0.53 V, because a 1/1 um MS2 overpowers the weak pull-up MS1 about 0.2 V below ng's final
value when hot. The constant-gm loop then closed the rest on its own, with a time constant of about 12 ns. MS2 is
now a weak 0.5/4 um device and MS1 is twice as strong (0.15/5 um), so the kick lasts until ng is within about
10 mV of its final value. In scratch runs of the bias block with the DAC and the buffer (3 pF on VCTL in place of
the array) the reference reached 99.3, 99.6, 99.9 and 99.97% at 60 ns at slow_hot, slow_cold, tt and fast_hot. The
final current did not move, and the kick node rests at 70 to 145 mV, where MS3 stays off.

## The code range grows with temperature
The varactor's C(V) rise is wider when hot, because its subthreshold part stretches with kT/q, while the replica in
the buffer only moves code 0 along with the onset. A scratch sweep of the N0 bank (RC extraction, ideal levels at
VDD/9, 2 VDD/9 and VDD/3) shows the problem:

| VCTL (V) | C at slow_cold (fF) | C at slow_hot (fF) |
|---|---|---|
| 0.28 | 46.3 | 46.5 |
| 0.38 | 47.0 | 49.7 |
| 0.80 | 82.8 | 85.2 |
| 0.84 | 86.6 | 88.7 |
| 0.88 | 90.8 | 91.6 |
| 0.90 | 92.7 | 92.8 |

Code 0 sat at 0.384 V when cold and 0.268 V when hot, both near 46.4 fF. The span of 0.51 V put code 31 at 0.892 V
and 0.790 V, which gave ratios of 1.957 and 1.819 (varactor_range bench). For a ratio of 1.90 when hot, code 31 must
reach about 0.83 V, and for 1.95 about 0.86 V. When cold it cannot rise at all, because the worst of ten mismatch
samples had only 7.5 mV left under VDD - 0.15 V (ctrl_range bench). So the span must grow by 12 to 18% from -20 to 85 C.

We take that growth from the buffer's feedback divider. The replica follower sets VCTL = Vgs(replica) +
(1 + RD1/RD2) VDAC. RD1 stays an rppd (+170 ppm/K), and RD2 is now an rhigh
(-2300 ppm/K). It is 2 um wide, with about twice RD1's area, because rhigh matches worse than rppd. Its length puts
the gain at 1.99 at -20 C with wcs passives, where it was exactly 2, so code 31 at slow_cold drops by about 2 mV.
The gain of the two resistors alone (scratch op at each corner) is:

| Corner | Gain 1 + RD1/RD2 |
|---|---|
| slow_cold | 1.99 |
| tt | 2.26 |
| slow_hot | 2.29 |
| fast_hot | 2.75 |

We looked at three other ways. An rsil RD1 (+3100 ppm/K) would follow rppd over the res corners within 4%, but at
7 ohm/sq it needs about 6500 squares for the same slope. Lower levels would bring the top group on sooner when hot,
but they bunch the groups when cold, where the phase slope is already 0.52 deg/mV against 0.6. An rhigh top leg in
the DAC would work too, but it moves VDAC itself, by hand up to about 0.46 V at fast_hot, outside the range that the
buffer's input pair was sized for.

Note that rhigh moves by 25% over the res corners and rppd by only 10%, so the gain also depends on the passive
corner. The locked slow corners both run wcs, which is where the gain was set. At ss with bcs passives and -20 C (the
ss_res_bcs crossing) the gain is about 2.35, and the varactor_range bench put code 31 at 1.011 V there, 81 mV above
VDD - 0.15 V (ratio 2.048). The buffer still regulates, because its output device only has to source the replica's
few microamps. The buffer_loop bench at that crossing read 73.5 deg, and the unity-gain frequency at code 31 fell to
8.8 MHz against 12.1 MHz at code 16. A scratch netlist with three quarters of RD2 in rhigh and the rest in rppd read
1.931 at slow_hot and 0.979 V at that crossing, so it buys only 32 mV there for 0.036 of ratio when hot, and we kept
RD2 all rhigh.

The runs after both changes (`signoff sim`, one corner each, on the RC extraction of the current array layout, the
other leaves as schematics) read as below.
Before is the same bench on the design as it stood before these changes.

| Bench | Corner | Figure | Before | After |
|---|---|---|---|---|
| startup | slow_hot | iref_60ns_pct | 92.9 | 99.36 |
| startup | slow_cold, tt, fast_hot | iref_60ns_pct | | 99.63, 99.94, 99.98 |
| varactor_range | slow_hot | ratio (code 31) | 1.819 (0.790 V) | 1.967 (0.879 V) |
| varactor_range | slow_cold | ratio (code 31) | 1.957 (0.892 V) | 1.953 (0.890 V) |
| varactor_range | tt, fast_hot | ratio (code 31) | | 2.039 (0.948 V), 2.078 (1.100 V) |
| ctrl_range | slow_cold, 10 samples | headroom_mv, worst | 7.5 (sample 5) | 10.4 (sample 5) |
| settle | slow_hot, slow_cold, tt, fast_hot | wake_err_mv, step_err_mv | | 2.01 and 1.73, 1.61 and 1.36, 1.19 and 1.25, 0.72 and 1.19 |
| testpin | slow_hot, 3 samples | err_max_mv, worst | | 2.52 |
| buffer_loop | slow_hot, slow_cold, fast_hot | pm_deg | | 75.4, 73.0, 76.8 |
| dac_settle | slow_hot | settle_max_ns, step_min_mv | | 10.05, 6.68 |
| power | tt, fast_hot | active_mw, pd_ua | | 0.319, 2.34 |
| sparam | slow_hot | phase range, IL mean | | 176.1 deg, 18.55 dB |

The sparam run at slow_hot shows the array layout's own problem, not the code range's. On this layout's RC
extraction the line loses 11.5 dB at code 0 and 27.6 dB at code 31, so the phase range misses 180 deg and the mean
loss misses 12 dB, as the same layout did at tt. The phase was still rising by about 4.6 deg a code at code 31
(0.879 V). Interpolated between this run's codes, the phase at 0.790 V, where code 31 used to be, is about
152 deg, so the longer span added about 24 deg here. S11 was -16.85 dB, the steepest slope 0.357 deg/mV, and no
code reversed. The phase range must be judged again on the redrawn array.

At the new crossing, ff with 85 C and 1.08 V, every short bench met its rows: varactor_range 2.066, startup
99.87%, buffer_loop 76.6 deg, dac_settle 8.1 ns and 6.77 mV, settle 0.59 and 0.92 mV, follower_dc 7.14 mV, follower_loop 68.2 deg and
detector 0 reversals. Note that code 31 sits at 0.930 V there, right at VDD - 0.15 V, because the bcs passives give
the highest gain (2.75) at the low supply.

## Routes to the inductors, and where the node pins must sit
The eleven inductor footprints (spiral plus 20 um keep-out, 80 to 97 um square) make a row of about 960 um, twice
the array's length, so the 50 um of route that tamps_line assumed could not be drawn. The floorplan script
(layout/floorplan.py, `make floorplan`) now places the odd cells above the array and the even cells below it, each
footprint against the array's edge and as near the middle of its two nodes' pins as its neighbours allow (least
squares over the row), and runs each route straight across the keep-out and then along the edge to the pin. On the
first drawn array, with every node pin on the top edge, it stops: the routes of the lower row cross 170 um of array,
and L6's two routes alone would be 203 pH against its 123 pH. The redrawn strip has each node's pin on both long
edges.

The routes are 6 um TopMetal2. We take 81.7 aF/um from the kit's Magic extraction rules (3.233 aF/um2 of area and
31.175 aF/um per edge to substrate, nominal style) and 0.473 pH/um from the narrow-microstrip expression mu0/2pi
ln(8h/w + w/4h), with h = 11.63 um from the kit's ITF stack and w widened for the 3 um thickness. At 24 GHz that is
about 100 pH for 200 um, a third of an end cell, so each spiral is drawn smaller by its routes' share and the cell's
series inductance stays as the taper needs it.

On the drawn RF strip (504.2 um by 49 um, pins on both long edges) the routes are 42 to 70 um per cell, so the
spirals come out at 250 pH (L1, L11) down to 90 pH (L5, L7), and the routes add 2.9 fF (N0, N11) to 5.1 fF (N4, N7)
to each node. The floorplan's outline is 560 um by 234 um (130935 um2). The plot is doc/tamps_floorplan.png.

Pins at the bank middles do not suit the inductors. The banks widen toward the middle while the inductors shrink, so
an earlier cut of the strip with every pin at its bank's middle had N5 and N6 77 um apart where the inductors want
38 um, and N0 and N1 24 um apart where they want 49 um. A pin placed off its bank's middle (the strap runs the whole
bank) fixes that. A scan with uniform banks, contiguous from the N5/N6 line and each pin inside its own bank, gave
the smallest outline for a strip 50 to 55 um tall, about 126300 um2 at 35.6 um2 per finger and 121400 um2 at 30 um2
per finger.

## tamps_line with the floorplan's routes
Each tamps_ind instance now carries its spiral (l) and its two routes (lr). Their sum is the cell's inductance as
before (270, 222, 182, 149, 123 pH), so the line's L is unchanged. Q 15 is kept on the sum, because 47 um of 6 um
TopMetal2 has about 0.14 ohm of skin-effect resistance at 24 GHz, the same order as Q 15 on its 22 pH (0.22 ohm).
The model reads the sum as the cell's inductance. The croute values changed from 3 fF on every node to the
floorplan's figures below.

| Cell | 1, 11 | 2, 10 | 3, 9 | 4, 8 | 5, 7 | 6 |
|---|---|---|---|---|---|---|
| Spiral l (pH) | 250.1 | 200.7 | 157.4 | 121.1 | 89.9 | 98.2 |
| Routes lr (pH) | 19.9 | 21.3 | 24.6 | 27.9 | 33.1 | 24.8 |

| Node | N0, N11 | N1, N10 | N2, N9 | N3, N8 | N4, N7 | N5, N6 |
|---|---|---|---|---|---|---|
| croute (fF), was 3 | 2.89 | 3.68 | 4.26 | 4.33 | 5.07 | 5.00 |

A sparam run at tt (`signoff sim`, RC extraction of the first drawn array, the other blocks as schematics) with the
routes of a strip laid out to the pins the inductors want (about 20 to 24 um per route, 2.0 to 3.9 fF per node) read
173.3 deg, -17.09 dB of S11 and 18.83 dB of mean loss, against 173.4 deg and 18.86 dB in the review's run of the
same netlist with 3 fF on every node. The routes cost almost nothing once their inductance is taken out of the
spirals. A sparam run at tt on the redrawn strip's RC extraction (the layout's commit eb004fd, the other blocks as
schematics) with the values above read 198.8 deg, -14.55 dB of S11, 9.58 dB of mean loss and 0.41 deg/mV of steepest
slope. That run holds the new array and the routes together, so it does not separate their effects.

## Area against the untapered line
The datasheet now takes the line's area as its floorplan outline (array, footprints, DC blocks, detector tap and
routes). The untapered twin (eleven 270 pH cells, 440 fingers) gets a strip at the drawn array's area per finger, as
long as its pins need, with each pin where its inductors want it. Its 40-finger banks are almost exactly one pin
pitch wide, so for the twin a pin at its bank's middle and a pin where the inductors want it coincide.

On the drawn strip the tapered line's outline is 130935 um2 and the twin's is 125200 um2 (572 um by 219 um, its
strip 550 um by 28.2 um at the same 35.3 um2 per finger), so the tapered line comes out 4.6% larger. Its eleven
spiral footprints take 78319 um2 against the twin's 99814 um2, and its array 24706 um2 against 15529 um2, but its
rows cannot close up, because the drawn pins sit 20 to 30 um further out than the inductors want between N7 and N10
(and N1 to N4). With the pins where the inductors want them, at the same density, the same script gives about 121000
um2, 3% smaller than the twin. Packing each row edge to edge instead of placing each footprint nearest its pins
would give 117137 um2 on the drawn strip (6% smaller than the twin), but with routes up to 79 um per node and up to
6.5 fF of fixed capacitance on a node, which dilutes the tuning ratio, so the datasheet keeps the nearest placement.

The taper analysis (model/taper.py) now counts the footprints and the array at its area per finger instead of the
summed inductance alone. Only m = 1 and m = 4 keep the full cascade under -16 dB, and m = 4 with k_max = 2.2 stays
the lowest area-loss figure below about 61 um2 per finger, so the line is unchanged at the drawn array's density. At
the first array's 112 um2 per finger the same analysis would have chosen m = 1 (k_max = 1.2), and by this figure the
taper pays for its larger array only below about 77 um2 per finger.

## The array as an RF strip
The first drawn array was DC wiring: one 2 um Metal4 VSS bus with its pin at the left end carried every bank's RF
return, cmim bottom plates included, and its RC extraction read 4 to 25 ohm from the VSS pin to a bank's VSS-group
sources and drains (q_min 5.0 at tt, varactor bench on the RC netlist). We redrew it as a strip of 504.2 um by 49 um
(24706 um2, 35.3 um2 per finger), with the banks in line order along x and the return drawn first.

- A Metal5 plane covers the whole strip and is also every cmim's bottom plate. It opens only where a cmim's top
  plate or a line node's via stack must pass.
- Each bank has four rows of fingers, two below and two above three Metal4 collectors (one each for VSL, VSM and
  VSH). The groups are interleaved column by column, so every column of up to four fingers belongs to one group.
  A VSS column drops through Metal4 strips over the rows and their Via4 arrays straight into the plane. A raised
  column runs on Metal3 to its collector, and each collector rises through an opening in the plane to its cmim.
- Two rows of substrate ties (ptap) sit just outside the rows of every bank and are tied to the VSS columns.
- Every gate is contacted at both ends. Metal2 gate straps above and below each row (one strap serves two rows where
  they meet) join a Metal2 and Metal3 spine at the middle of the bank's fingers.
- The line current crosses the strip from one long edge to the other, so each node has a TopMetal2 bar from pin
  to pin (N0 to N11 are labelled at both ends of it). Two via stacks (four on the banks of 50 fingers or more) drop
  from the bar to the spine in a lane that the cmim columns leave free.
- Each bypass is now two cmims 20.6 um high with the area of the square it replaced, one over the two lower rows
  and one over the two upper rows, joined by TopMetal1 across the collectors. The schematic carries them as
  `CBL0[1:0]` and so on.
- R_b sits beside the spine, and the three level resistors sit beyond the fingers, so that the gate straps need not
  cross them. The VCTL, VSL, VSM and VSH buses run on Metal4 along the bottom edge under the plane.
- The banks are mirrored about the N5/N6 pair, and each spine sits toward that pair.

The table gives the resistance from the port node to each bank's terminals, tied together as one sink, solved on
the R elements of Magic's RC netlist (`make resistance`). "Before" is the first layout at commit b770422, "after"
is this one. A raised group is read from its cmims' top plates to its own sources and drains (the worst of the
three is given), and the gate column includes the gate poly.

| Bank | VSS S/D before | after | cmim plates before | after | bulk before | after | raised group before | after | gates before | after |
|---|---|---|---|---|---|---|---|---|---|---|
| N0 | 6.32 | 2.00 | 4.17 | 0.39 | 147.0 | 6.96 | 22.8 | 4.84 | 2.23 | 1.59 |
| N1 | 5.89 | 1.14 | 5.19 | 0.33 | 106.9 | 4.76 | 22.2 | 2.74 | 1.47 | 1.26 |
| N2 | 7.17 | 0.94 | 6.67 | 0.27 | 115.1 | 3.54 | 22.1 | 2.52 | 1.39 | 0.79 |
| N3 | 8.59 | 0.77 | 8.29 | 0.20 | 118.9 | 3.51 | 22.0 | 2.36 | 1.28 | 0.76 |
| N4 | 9.86 | 0.58 | 9.97 | 0.12 | 122.1 | 2.75 | 22.0 | 2.40 | 1.26 | 0.73 |
| N5 | 11.60 | 0.51 | 11.78 | 0.02 | 125.3 | 2.26 | 22.0 | 2.42 | 1.26 | 0.72 |
| N6 | 14.34 | 0.64 | 14.50 | 0.19 | 128.8 | 2.39 | 22.0 | 2.42 | 1.26 | 0.72 |
| N7 | 16.31 | 0.80 | 16.41 | 0.33 | 129.3 | 2.97 | 22.0 | 2.40 | 1.26 | 0.73 |
| N8 | 18.58 | 1.00 | 18.28 | 0.42 | 129.6 | 3.74 | 22.0 | 2.36 | 1.28 | 0.76 |
| N9 | 20.53 | 1.17 | 20.03 | 0.50 | 129.2 | 3.77 | 22.1 | 2.52 | 1.39 | 0.79 |
| N10 | 22.39 | 1.38 | 21.67 | 0.56 | 124.1 | 5.00 | 22.2 | 2.74 | 1.47 | 1.26 |
| N11 | 25.41 | 2.24 | 23.25 | 0.62 | 166.1 | 7.20 | 22.8 | 4.84 | 2.23 | 1.59 |

All values are in ohm. The VSS port node of the RC netlist falls at the last VSS label that the script writes, so
the labels are written from the ends of the strip inwards and the port node sits at the N5/N6 pair. The level
above joins VSS along both edges at every bank, so the far banks' figures (N0 and N11 most) are pessimistic by up
to about 0.6 ohm of plane.

Magic's netlist puts gate poly on every finger, which the kit's RF model already holds (rshg and rgo), so that part
of the RC netlist is a pessimistic bound. Read as the resistance from a finger's gate terminal to its neighbours
with them held at 0 V, it is 33.2 ohm a finger with one contact and 12.1 to 12.4 ohm with contacts at both ends,
that is 0.14 ohm of N5's 0.72 ohm and 0.61 ohm of N0's 1.59 ohm.

## Wiring capacitance of the strip
The line nodes' extracted wiring capacitance rose from 10.6 fF (N0) to 36.1 fF (N5) on the first layout to 39.1 fF
(N0), 52.9 (N1), 67.7 (N2), 72.7 (N3), 81.9 (N4) and 89.3 fF (N5) on the strip, symmetric about the middle (Magic's
RC netlist, every capacitor between a node of Ni and another net). Trials with parts of the layout taken out showed
where it sits. The gate straps cost about 0.25 fF per um under the plane, because the cmims' bottom plates sit over
them and the contacts at both ends double their number: about 17 fF on N0 and 59 fF on N5. The TopMetal2 bar, its
via stacks and the spine cost about 20 to 27 fF on every node. We dropped Metal1 from the straps (from 141 to
103 fF on N5), kept the straps off the ends of the source and drain strips, moved the level resistors out of the
straps' span, and gave the small banks two stacks and a shorter spine. This dilutes each node's C ratio: a drawn
N0 finger gives about 2.2 fF at the onset and 4.3 fF at the top of the range (first layout), so on N0 the ratio
falls from about 1.8 to about 1.6. The finger counts were sized for 0.45 fF of wiring a finger, so every node now
also sits above its design C. This is open: the taper analysis needs the new wiring per node, or the end banks a
layout with less fixed wiring.

## Via cuts in the RC netlist
Magic's extraction gives each Via1 to Via4 cut 9 ohm, each TopVia1 cut 2.2 ohm and each TopVia2 cut 1.1 ohm. The
first via stacks from the TopMetal2 bar to the spine had one to four cuts a level, and the N5 gates then read
4.3 ohm from the pin. The stacks now carry 30 cuts or more on Via3 and Via4, eight TopVia1 and two TopVia2 cuts,
and the large banks have four of them (0.73 ohm on N5). Per-finger vias matter far less, because each finger
carries only its share of the bank's current.

## A plane in pieces is joined by the substrate
We tried one plane piece per bank, each with its own VSS pins and `joined = ["VSS"]`. Magic joins the pieces
through the substrate ties into one net, and the RC netlist then had one port node with 0.5 to 13 kohm of substrate
from it to every other bank. The plane stays one piece.

## The first planted layout fault was caught by LVS
The first candidate for the layout fault left the Via4 stitching of N0's VSS strips out, so that its VSS-group
fingers reached VSS only through their ties (445 ohm in the RC netlist). signoff's LVS refuses a device that
reaches its net only through the well or substrate, so the fault is now N0's two via stacks drawn with one cut a
level (`tests/faults/layout_n0_stack_single_cut.patch`). LVS matches on the patched copy, and the N0 gates then
read 11.2 ohm from the pin instead of 1.6.

## The raised groups' own path
With the strip's first collectors (Metal4, 1 um wide, one or two Via3 cuts a column) a raised group of N5 read 2.5
to 3.9 ohm from its cmims' top plates to its own sources and drains, and N5's lowest Q was 6.87 at tt (varactor
bench, RC netlist, commit e67a433). Each group carries about a quarter of the bank's current, so
its path counts about a sixteenth, three times over. The collectors are now 1.2 um wide with four-cut drops from
every column, and the outer gate straps 0.8 um wide: the worst group of N5 reads 2.4 ohm, and N5's lowest Q 7.38.

## Varactor bench time on the RC netlist
On the default solver the varactor bench took about 25 minutes at tt on the strip's RC netlist (10,000 R elements,
against 5,600 on the first layout), because the sweep now reads N0 and N5. With `.option klu` the same run took
255 s and printed the same figures to five digits, so the bench now runs on KLU. The sweep also stops 25 steps
above the onset, where the old one ran on to 1 V.

## Figures of the strip
On the 60 um strip with the end banks drawn apart (commit 64a25d5, RC netlist, rfmode restored on all 700
fingers) the varactor bench read:

| Corner | q_min | N0 lowest Q | N5 lowest Q | N0 C at onset | N0 C 0.5 V above | N0 ratio | N5 ratio |
|---|---|---|---|---|---|---|---|
| tt | 7.29 | 7.33 | 7.29 | 56.7 fF | 99.5 fF | 1.756 | 1.713 |
| slow_hot | 7.36 | 7.40 | 7.36 | 55.6 fF | 98.5 fF | 1.771 | 1.728 |
| slow_cold | 7.22 | 7.27 | 7.22 | 55.5 fF | 102.8 fF | 1.852 | 1.804 |
| fast_hot | 7.37 | 7.37 | 7.41 | 57.2 fF | 95.3 fF | 1.665 | 1.626 |

Before that, on commit a1632c7 (lane openings and one-end contacts on the small banks), it read:

| Corner | q_min | N0 lowest Q | N5 lowest Q | N0 C at onset | N0 C 0.5 V above | N0 ratio | N5 ratio |
|---|---|---|---|---|---|---|---|
| tt | 7.36 | 7.42 | 7.36 | 65.6 fF | 107.8 fF | 1.644 | 1.716 |
| slow_hot | 7.42 | 7.52 | 7.42 | 64.6 fF | 106.9 fF | 1.655 | 1.731 |
| slow_cold | 7.29 | 7.38 | 7.29 | 64.5 fF | 111.1 fF | 1.723 | 1.807 |
| fast_hot | 7.39 | 7.41 | 7.39 | 67.2 fF | 105.3 fF | 1.567 | 1.629 |

On commit 960f47b (both-end contacts everywhere, plane over the lanes) the same bench read q_min 7.32 to 7.46
with N0's lowest Q at 10.1 to 10.3, and N0 ratios of 1.47 to 1.58.

On the first layout's RC netlist N0's lowest Q was 5.0 at tt. On its capacitance-only extraction N0 read 42.7 fF at
the onset and 83.5 fF 0.5 V above it, so the strip's added wiring (about 39 fF on N0) takes N0's ratio from about
1.96 to 1.53. The planted layout fault, applied to a copy of commit 724c1d6 (the same layout script), still
passed LVS and read q_min = 4.40 at tt (N0), so varactor_q fails as it should.

The sparam bench at tt on the RC netlist of commit e67a433 (the strip before the wider collectors; the other
blocks from their schematics) read a phase range of 199.2 deg, a worst S11 of -14.52 dB, a mean insertion loss of
9.58 dB and a steepest slope of 0.410 deg/mV. The first layout's RC netlist had read 173.4 deg and 18.86 dB. On
the final strip (commit baf65d5, same netlist as 960f47b) the sparam bench read:

| Corner | Phase range | Worst S11 | Mean IL | Steepest slope |
|---|---|---|---|---|
| tt | 199.5 deg | -14.32 dB | 9.41 dB | 0.412 deg/mV |
| slow_hot | 171.7 deg | -14.58 dB | 8.68 dB | 0.419 deg/mV |

The phase range at slow_hot misses the specification's 180 deg (189.5 deg on the first layout's capacitance-only
extraction), because the strip's wiring capacitance dilutes every node's C ratio. The sparam bench was not run at
slow_cold or fast_hot on the strip.

## Where the strip's wiring capacitance sits
Trials with Magic's capacitance extraction of the final script, each with one part taken out, split the wiring of
N0 (39.1 fF) and N5 (89.4 fF) as follows.

| Part | N0 | N5 |
|---|---|---|
| TopMetal2 bar, pin to pin | 4.6 fF | 3.3 fF |
| via stacks from the bar to the spine | 5.7 fF (two) | 10.7 fF (four) |
| R_b's Metal3 lead to the spine | 2.2 fF | 1.9 fF |
| gate straps under the plane and the cmims | 18.7 fF | 62.2 fF |
| spine, gate pads and the rest | 7.9 fF | 11.3 fF |

The straps are the bulk on every bank but the smallest, so a bar or stacks trimmed on the end banks alone buy
little: one stack, a 2 um bar and a 2 um spine on the banks under 50 fingers took N0 from 39.1 to 35.3 fF and its
gates from 1.6 to 2.6 ohm (RC netlist, not committed), about 0.02 on N0's ratio. Bringing N0 near 12 to 15 fF needs
the straps out from under the Metal5 plates, for example fingers in the gap between the cmim rows with the plane
slotted over the straps, or fewer straps per finger.


## Line node wiring of the strip, second pass
The wiring on the line nodes was not where the first trials put it. We slotted the Metal5 plane over every gate
strap and moved the cmims clear of the rows (a strip 60.4 um high), and the extracted wiring of N5 went from
89.3 to 90.2 fF. Magic's extraction gives every edge about 30 to 45 aF per um to the substrate whatever lies
above it, so a strap costs the node by its length, not by the plate over it. Taking two straps out of a large
bank saved about 5 fF a strap. A single finger extracted on its own carries 0.37 fF of gate wiring with both
contacts (0.27 fF to the substrate, 0.10 fF to its source and drain) and 0.26 fF with one, so N5's 87 fingers
hold about 33 fF that no drawing of the straps removes. We dropped the slots and the taller strip and kept
three changes:

- The plane is opened over each bank's lane, between the cmim columns and clear of both edges, so that the bar,
  the stacks, the spine and R_b's lead no longer face it. This took about 5 fF off the large banks and changed
  neither VSS nor cmim resistance on N5.
- The banks under 50 fingers (N0, N1, N10, N11) keep only the two straps shared by two rows, and their fingers
  come from the generator with the one gate contact they use. The one-end fingers are generated centred on
  their own outline, so they are placed 0.095 um off the row to keep the device where it was.
- Those banks also take one via stack and a spine from the lower strap to R_b's lead.

The table gives each node's wiring (Magic's RC netlist, every capacitor between a node of Ni and another net, from
`make resistance`). "Before" is commit aac1b34 and "after" is commit a1632c7. The right half mirrors the left.

| Node | Before | After | Gates before | Gates after |
|---|---|---|---|---|
| N0 | 39.1 fF | 24.5 fF | 1.60 ohm | 3.16 ohm |
| N1 | 52.9 fF | 32.0 fF | 1.26 ohm | 2.48 ohm |
| N2 | 67.7 fF | 62.9 fF | 0.79 ohm | 0.79 ohm |
| N3 | 72.7 fF | 67.9 fF | 0.76 ohm | 0.76 ohm |
| N4 | 81.9 fF | 77.1 fF | 0.73 ohm | 0.73 ohm |
| N5 | 89.3 fF | 84.5 fF | 0.72 ohm | 0.72 ohm |

On N0 the VSS resistance rose from 2.00 to 2.29 ohm and the cmim plates from 0.39 to 0.68 ohm, because the lane
opening sits where the plane joined the bank's two halves. The N5 figures are unchanged.

The one-end contacts cost N0 its Q margin. N0's lowest Q fell from 10.2 to 7.42 at tt and to 7.38 at slow_cold
(varactor bench, RC netlist, commit a1632c7), close to N5's 7.36 and 7.29, so any further loss on N0's gate path
will set q_min.

varactor_range (RC netlist of tamps_var, the other blocks from their schematics) read:

| Corner | N0 ratio | C at code 0 | C at code 31 | Run |
|---|---|---|---|---|
| tt | 1.799 | 63.2 fF | 113.7 fF | commit a1632c7 |
| slow_hot | 1.736 | 61.5 fF | 106.9 fF | commit a1632c7 |
| slow_hot, before | 1.601 | 75.9 fF | 121.5 fF | commit aac1b34 |
| fast_hot | 1.836 | 65.2 fF | 119.7 fF | commit a1632c7 |
| slow_cold | 1.732 | 61.9 fF | 107.2 fF | commit a1632c7 |

The ratio still misses 1.85 at every corner. At slow_hot the N0 bank's own swing is 45.4 fF, so 1.85 needs about
16 fF of wiring on N0 and 1.9 about 13 fF. Of N0's 24.5 fF, 5.2 fF sits in the fingers themselves. Trials on
commit a1632c7 (capacitance-only extraction, one part taken out) put 2.0 fF on R_b's 16 um lead and about 6 fF
on the bar with its pins, and the stack, the spine and the two straps hold the rest. This is still open.
Reaching it by layout would take a shorter bar and R_b lead on the end banks (a lower strip), and otherwise
the N0 bank's sizing must allow for about 25 fF of fixed wiring.

N0 now has one via stack, and the planted layout fault draws it with one cut a level (patch offsets refreshed,
its first lines kept). On a patched copy of commit a1632c7 LVS matched, the N0 gates read 22.3 ohm from the pin
instead of 3.16, and the varactor bench at tt read q_min = 2.18 (N0), so varactor_q fails as it should.

## Node pins against the inductors
Each node's pins sit at the ends of its TopMetal2 bar, which is at the middle of the bank's fingers. From N0 they
lie at 0, 29.6, 67.7, 111.2, 161.9, 219.3, 260.3, 317.7, 368.4, 411.9, 450.0 and 479.6 um. The N5/N6 pair is 41 um
apart, close to the inductors' 38.4 um, but at a height of 49 um the middle banks (53 to 59 um wide) are wider than
the inductors' pitch of 38 to 40 um, so N1 to N4 and N7 to N10 sit 20 to 32 um further from the middle than the
footprints would like. A taller strip (55 to 60 um, with taller cmims) would narrow the banks.

## The varactor ratio on the strip
The row varactor_ratio reads the N0 bank between the control chain's code 0 and code 31, and the N0 bank has the
most fixed wiring for its size. On the first strip (39.1 fF on N0) varactor_range read 1.601 at slow_hot and 1.689
at fast_hot (`signoff sim`, RC extraction, retuned chain, commit aac1b34). The second pass took N0 to 24.5 fF and
the ratio to 1.732 to 1.836 over the four corners, still under 1.85. At slow_hot N0's own swing is about 45 fF, so
1.85 needs about 16 fF of wiring and 1.9 about 13 fF, while 5.2 fF of it sits in the generator's fingers. Two ideas
were worked by arithmetic and not run: more fingers on N0 (about 30 would meet 1.85, but the end node would then sit
about twice above its matched 68 fF and spoil S11), and lower raised levels (worth about 0.04 on the ratio at
slow_cold from the slope of the bank's C(V) near code 31). The row stays open with its best figures, and the next
step is a lower strip with a shorter bar and R_b lead on the end banks. The phase range that the row protects holds
(201.9 deg at slow_hot on the first strip, sparam bench, `signoff sim`).

## The fast ramp stopped on a shared PD node
In the first whole run with the sequencer copies in the startup bench (CI run of commit 777eab9 on a clean clone),
the bench stopped at tt and slow_hot with "timestep too small" at 9.95 us, in the middle of the fast supply ramp, on
node pd2, which the bias copy's PD pin and the sequencer copy's PD input shared behind one 50 ohm resistor. It had
run through at tt, slow_hot and fast_hot before the strip was merged (`signoff sim`), so the stop depends on the
time steps that the rest of the deck sets. Each sequencer copy now has its own 100 ohm PD resistor from the same
source, and the bench ran through at all four corners with the same figures as before (`signoff sim` runs: bias_wake
99.92% at tt and 99.07% at slow_hot, seq_power_up_wrong 0).

## The model on the RC-extracted strip
On the RC extraction of the first strip the model bench read 9.96 deg of disagreement at tt (phase range 211.5
against the macro's 221.5 deg, mean loss 12.57 against 9.98 dB; `signoff sim` at commit bcb495a), where the first
array's capacitance-only extraction had given 0.225 deg. The model's array deck drives all twelve line nodes with
the same AC voltage and reads each node's current, so each bank's admittance also carries the return current of the
other eleven banks through the shared VSS plane, which the line itself never drives in phase. On the first array's
capacitance-only netlist the banks shared no resistance, so the two ways agreed. The next step is a deck that makes
every node an sp port with the others at AC ground, which gives each node's own admittance in one analysis a point;
it was written but not run through at the corners in this session, so the row stands in the pending list.

## CI time with four corners and the RC-extracted strip
The CI run of commit 777eab9 (clean clone, empty HOME, 8 cores, all benches at once under signoff's scheduling)
took these wall-clock times a run, read from its run folders: sparam 33 to 43 minutes a corner, system 27 minutes,
settle 8 to 10, startup 9 to 11, buffer_loop 6 to 11, power 3 to 6, testpin at most 4 to 5 minutes a sample (ten a
corner), the flow 2 minutes, and the detector, follower and logic benches under a minute; tamps_var's own run (DRC,
LVS, extraction, varactor at four corners and its faults) took about 16 minutes beside it. The model bench started
only after about 60 minutes and takes about 36 minutes a corner alone (25 of them in its whole-macro sp run), so the
whole run is well over the 50 minutes aimed at. It stands in the pending list.

## The end banks drawn apart for the varactor ratio
The row varactor_ratio missed 1.85 at every corner on commit a1632c7 (1.732 to 1.836), because N0 carried 24.5 fF of
fixed wiring against a swing of about 45 fF. Trials with one part taken out of a capacitance-only extraction of
that layout (scratch runs, not committed) split it as follows: the TopMetal2 bar from pin to pin 6.8 fF (2.6 fF of
it to the VSL and VSM cmims beside the lane), the spine 4.1 fF (half of it to the collectors it crossed), the via
stack 2.4 fF, R_b's lead 2.0 fF, and the two straps with the fingers 9.2 fF. Most of it was not needed on the end
banks. Their bar crossed the whole strip only because N0 has a pin on each long edge, one for L1 and one for the DC
block, and the spine only joined two straps that one stack could have reached.

N0 and N11 are now drawn apart from the other banks:

- Their 20 fingers sit in two rows above the collectors, both rows contacted at one end on a single shared
  strap, in twelve columns of up to two fingers with the groups interleaved as before.
- The columns run in one line from the level resistors (now on the bank's inner side) to a lane at the strip's
  end. One via stack (1.6 um by 6 um, with every level from Metal2 to TopMetal2) drops the bar straight onto
  the strap, so there is no spine.
- R_b lies under the bar and rises into it through a small stack at its upper end, so there is no lead.
- The bar runs only from the stack to the top edge, where L1's route lands. The DC block's pin is the bar's lower
  end, about 35 um into the strip. Below it the lane is cleared of the plane up to the cmims, so the RFIN
  block's route comes up the strip's end to it. That route is counted in tamps_line like every other route.

The fixed wiring is only half the story, because a node's Q is its total C over its series resistance: taking
lossless wiring off a node lowers its Q at the same resistance. Two intermediate layouts showed it (scratch, RC
netlist): two end-fed straps with two stacks of 1.6 um square read 18.4 fF but 4.41 ohm to the gates, and with
taller stacks 20.4 fF and 2.85 ohm, which gave N0 a lowest Q of 7.63 but a ratio of only 1.789 at slow_cold. Magic
gives each Via2 to Via4 cut 9 ohm and each TopVia2 cut 1.1 ohm, so a stack's resistance is set by its cuts, and
the single tall stack on one strap was the way to keep the gates near 3.2 ohm with the least metal.

The table gives each node's wiring and N0's resistances (`make resistance` on Magic's RC netlist). Commit ac2faac
is the layout before this work, 15be867 the redrawn end banks on the 49 um strip, 64a25d5 the 60 um strip of the
next section. The right half mirrors the left.

| Node | ac2faac | 15be867 | 64a25d5 |
|---|---|---|---|
| N0 | 24.52 fF | 15.01 fF | 15.10 fF |
| N1 | 31.99 fF | 31.99 fF | 32.86 fF |
| N2 | 62.88 fF | 62.88 fF | 63.77 fF |
| N3 | 67.86 fF | 67.86 fF | 68.75 fF |
| N4 | 77.08 fF | 77.08 fF | 77.94 fF |
| N5 | 84.54 fF | 84.54 fF | 85.38 fF |

| N0 (ohm) | ac2faac | 15be867 | 64a25d5 |
|---|---|---|---|
| VSS sources and drains | 2.29 | 2.48 | 2.35 |
| cmim plates | 0.68 | 0.67 | 0.56 |
| bulk | 7.26 | 5.53 | 5.33 |
| raised group | 4.84 | 4.62 | 4.66 |
| gates | 3.16 | 3.14 | 3.17 |

N11 reads 2.49, 2.67 and 2.53 ohm of VSS resistance on the same three commits, higher than N0 because the VSS port
node of the RC netlist sits at N5.

N0's route to the inductor and the DC block grew from 35.4 um to 69.3 um (croute0 from 2.89 to 5.67 fF), so the node
as the line sees it lost about 6.6 fF of the 9.4 fF taken off the array. N0's pins moved from 12.3 um to 1.7 um
from the strip's end, which also brings N0 and N1 closer to the pitch the inductors want.

varactor_range on commit 64a25d5 (`signoff sim`, RC netlist of tamps_var, the control chain from its schematics;
the slow_cold run was made on a scratch copy with the same array files, and slow_hot, run on both, read the same):

| Corner | N0 ratio | C at code 0 | C at code 31 | Q at code 31 | Run |
|---|---|---|---|---|---|
| slow_cold | 1.867 | 52.9 fF | 98.8 fF | 7.27 | varactor_range, slow_cold |
| slow_hot | 1.873 | 52.5 fF | 98.4 fF | 7.46 | varactor_range, slow_hot |
| tt | 1.943 | 54.2 fF | 105.4 fF | 7.51 | varactor_range, tt |
| fast_hot | 1.983 | 56.3 fF | 111.6 fF | 7.55 | varactor_range, fast_hot |

On commit 15be867 the same bench read 1.874 at slow_hot, and on the same end banks before the plane was cleared
below the bar (the same 15.01 fF) 1.868 at slow_cold, 1.944 at tt and 1.983 at fast_hot.
The row is met at every corner, with 0.017 to spare at slow_cold. The lowest Q of the varactor bench on 15be867
was 7.22 at slow_cold (N0, which now sets it), 7.27 at tt and 7.35 at slow_hot.

## A taller strip for the taper's area
At 49 um the middle banks (53 to 59 um) were wider than the middle inductors' pitch of about 38 um, so the
floorplan's outline came to 132457 um2 on the redrawn end banks against the untapered twin's 125967 um2. A bank's
width is set by its bypass cmims, whose areas are fixed at 8x the group's C at code 31, so we made them taller.
Every cmim is now 26.1 um high instead of 20.6 um, with the same area within 0.05% (3.00 to 13.50 um wide instead
of 3.8 to 17.1 um), and the strip is 60 um high: 445.2 um by 60 um, 26712 um2, 38.2 um2 per finger. The schematic
carries the new sizes.

Heights from 56 to 64 um were tried with the same script (scratch, each against its twin at its own area per
finger):

| Height | Strip | Per finger | Tapered outline | Twin | Ratio |
|---|---|---|---|---|---|
| 56 um | 462.0 um | 37.0 um2 | 127375 um2 | 126640 um2 | 1.006 |
| 58 um | 453.2 um | 37.6 um2 | 126773 um2 | 126922 um2 | 0.999 |
| 60 um | 445.2 um | 38.2 um2 | 126601 um2 | 127212 um2 | 0.995 |
| 62 um | 437.8 um | 38.8 um2 | 126573 um2 | 127505 um2 | 0.993 |
| 64 um | 430.8 um | 39.4 um2 | 126993 um2 | 127796 um2 | 0.994 |

We kept 60 um. The tapered line is now 0.5% smaller than its twin (outline 517.5 um by 244.6 um), but the area per
finger rose from 35.3 to 38.2 um2, so both outlines grew against the 49 um strip. With the pins exactly where the
inductors want them the same density would give 124340 um2. The aim of 30 um2 per finger is open: it needs the
fingers packed closer (five rows a bank) or bypass cmims that no longer set the banks' width.

Two details came with the taller cmims. The large banks' spines are now set by their fingers, and N5 and N6 face
each other across one edge, so each spine sits 1 um beyond its fingers' half width (without it the two banks'
straps touched and LVS found N5 and N6 shorted). The narrow bypasses get two rows of via cuts at their openings,
which took N5's raised group from 2.42 to 2.13 ohm and kept N0's at 4.66 ohm on 3.00 um cmims. Openings wider than
9.6 um keep one row, because Metal5 needs 0.6 um of space beside an island longer than 10 um (rule M5.f, which the
first DRC run of this layout failed 24 times).

The routes were read again with `make floorplan` and typed into tamps_line (l from 248.1 to 94.7 pH, lr from 19.9
to 28.3 pH, croute from 3.79 to 5.67 fF). The sparam bench was not run on this layout.

The planted layout faults were refreshed on this script. Their first lines still say that each is a deliberate
test bug, and the stack fault's text now names one stack and its gate strap. On a patched copy of commit 64a25d5 the stack fault passed LVS, read 22.7 ohm from
N0's pin to its gates instead of 3.17, and the varactor bench at tt read q_min = 2.64 (N0), so varactor_q fails as
it should. The VSH fault failed LVS on its patched copy.

## Faster operating points for the whole macro, tried and dropped
On the RC-extracted strip the sparam bench took 33 to 43 minutes a corner in the CI run of commit 777eab9, and the
time goes into the operating points, not the 41 frequency points. Plain Newton fails on the whole macro, and
dynamic gmin stepping crawls near 5e-8 S: code 0 needed 302 iterations at tt, codes 10 and 21 about 1800. Source
stepping alone (`gminsteps=0`) on KLU took 96 iterations at code 10 (5 s against 75 s, the same VCTL and
S-parameters to 1e-10), and whole bench runs at tt, slow_hot and fast_hot took 6.6 minutes each with the CI run's
figures (`signoff sim` at commit 13e8a9a). At slow_cold, though, source stepping ended in NaN at code 7 on both
solvers, and so did KLU with gmin stepping, and a 1e12 ohm rshunt on every node did not help (scratch runs of that
code). Only the default solver with gmin stepping, as in CI, reaches every code at every corner, so the deck keeps
it, and the sparam bench stays the longest part of a CI run. A first pass by source stepping with gmin stepping
only for the codes it missed was tried in the model bench's whole-macro deck, but on the 60 um strip source
stepping ended in NaN at every one of the first four codes at slow_cold (scratch run of the deck), so the retry
would have cost more than it saved, and that deck keeps gmin stepping as well.

## Bench times on the RC strip
Each trim below was checked with `signoff sim` at tt and at one or two more corners, the old deck from a copy of commit
ac2faac and the new one from this branch, both on the same build of the extracted strip. Times are ngspice's wall
time in each run folder (from run.sp to the end of run.log), single-threaded, with up to six other ngspice runs on
the 8 cores. The run folders are under /tmp/citime and are not kept.

| Bench | Trim | Corner | Before | After | Figures before | Figures after |
|---|---|---|---|---|---|---|
| buffer_loop | KLU, noopiter, VCTL and VDAC from the op that each ac keeps | tt | 359 s (bl_tt_base) | 167 s (bl_tt_klu) | pm_deg 75.035 | 75.035 |
| buffer_loop | same | slow_cold | 487 s (bl_sc_base) | 333 s (bl_sc_klu) | pm_deg 73.204, code 0 74.697 | 73.204, code 0 74.700 |
| detector | 4 ps step limit instead of 2 ps | tt | 807 s (det_tt_base) | 389 s (det_tt_4p) | span 150.14 mV, low 0.25846 V, 0 reversals | 149.72 mV, 0.25842 V, 0 |
| detector | same | slow_cold | 754 s (det_sc_base) | 406 s (det_sc_4p) | span 147.94 mV, low 0.12525 V, 0 reversals | 147.61 mV, 0.12522 V, 0 |
| power | noopiter, 50 ns step limit | tt | 180 s (pw_tt_base) | 76 s (pw_tt_t50) | 0.31934 mW, 1.29095 uA | 0.31934 mW, 1.29113 uA |
| power | same | fast_hot | 151 s (pw_fh_base) | 53 s (pw_fh_t50) | 0.51701 mW, 2.35586 uA | 0.51701 mW, 2.35585 uA |
| startup | 5 ns step limit instead of 2 ns | tt | 587 s (su_tt_base) | 292 s (su_tt_t5) | iref 10.8422 uA, 99.9185% at 60 ns | 10.8422 uA, 99.9186% |
| startup | same | slow_hot | 505 s (su_sh_base) | 269 s (su_sh_t5) | iref 11.2017 uA, 99.0606% at 60 ns | 11.2017 uA, 99.0636% |
| startup | same | slow_cold | 543 s (su_sc_base) | 266 s (su_sc_t5) | iref 7.26618 uA, 99.6520% at 60 ns | 7.26618 uA, 99.6429% |

The buffer loop's ops still run six times, because ngspice solves an op before every ac and the Tian method needs
two ac runs a code. Only the separate op before each pair went away. The ops now end their gmin stepping a few
microvolts away from before, which moved code 0's margin at slow_cold by 0.003 deg and left the worst margin as it was.

The detector's figure is a count of non-rising steps between 10 ns averages of VDET, and the smallest step is
about 2.6 mV (at the lowest level). At 4 ps (ten points a cycle of the 24 GHz tone) every level read between 0.03 and
0.45 mV lower than at 2 ps, growing with the level, so the tolerance we take for this bench is 0.5 mV a level.

The start-up bench spent nearly all its time on the 2 ns step limit. A scratch run at tt with `rusage all` had
5704 points, 5446 of them 2 ns steps, and only 90 iterations in the op. A 10 ns limit took 161 s at tt
(su_tt_t10) with every printed figure unchanged, but at slow_hot (su_sh_t10, 179 s) the share of the reference
current 60 ns after the wake read 99.0235% against 99.0606%, because the steps grew during the rise that this
reading samples. A breakpoint at the reading (su_sh_t10b) gave 99.0026%, so interpolation was not the cause. With
5 ns the reading moved by 0.003 points at slow_hot and 0.0001 at tt. At slow_cold it read 99.6429% against
99.6520% (su_sc_t5 against su_sc_base), and 99.6630% at 10 ns, so we take 0.01 points as this bench's tolerance.
The 5 ns deck ran through at all four corners (su_fh_t5 read 99.9728%).

The new decks also ran through at corners not compared above: detector at fast_hot read 0 reversals and a span of
143.41 mV (det_fh_4p), buffer_loop at fast_hot read 77.034 deg in 173 s (bl_fh_klu), power at slow_cold and slow_hot
read 1.04396 and 1.05799 uA in power-down (pw_sc_t50, pw_sh_t50), and startup is listed above.

In the power bench the active figure kept every digit, and the power-down current moved by at most 0.02%
(0.18 nA at tt), so we take 0.05% as this bench's tolerance.

Two benches keep their decks, because the cuts that we tried moved their figures:

- testpin spends its time at the TCLK edges. In a scratch run of the tt deck without mismatch (219 s, `rusage
  all`), 190 s went to device evaluation, 4141 of 5946 time points had steps under 0.1 ns, nearly all of them at
  the 74 clock edges, and the 526 transistors of the sequencer are most of the devices. A 100 ns step limit instead
  of the 20 ns grid took 188 s and read err_max_mv 1.516 against 1.136, so the 20 ns limit stays. A larger Newton limit (`itl4=40`) gave the same 27403 iterations and 1255 rejected
  points, so the rejections are set by the error control and not by convergence. The edges' written-out corners
  are what keeps the sample runs clear of the "timestep too small" stops, so we left them as they are.
- settle reads each bias on its 2 ns grid. A 5 ns step limit with noopiter took 197 s against 290 s (st_tt_base)
  and read wake_err_mv 1.3754 and step_err_mv 1.5464 against 1.3830 and 1.5535, so the 2 ns limit stays. About a
  quarter of that run (46 s, 1475 iterations) was the op in power-down, where dynamic gmin stepping does most of the
  work.

The p1db and system benches were not run in this session, since each takes 25 to 45 minutes at tt and both are
transients of the 24 GHz tone, whose steps are set by the error control during the bursts and levels that the
figures read. Each p1db code starts with an op of the whole macro in gmin stepping, so noopiter there is the next
thing to try. Over the four corners the trims above take about an hour of CPU time off a CI run (the buffer_loop,
detector, power and startup benches at 35 to 70% of their earlier time). The ten test-pin samples a corner and the
sparam, model, system and p1db benches are still most of the run.

## The array's whole admittance matrix in the model
The sp deck with every node a port did not work out. On the RC-extracted array at tt, ngspice's `sp` with twelve
ports had not finished three frequencies after twelve minutes with KLU, nor one frequency after four minutes with or
without it, while an AC run of the same array over 41 frequencies takes about 1.5 s. We now drive one node at a time with the other eleven at AC ground, which gives one
column of the array's admittance matrix Y an AC run. Each analysis costs about 3 s of setup on this netlist, so the
whole matrix at every sweep point would take close to an hour a corner. The bench therefore keeps the in-phase
group sweeps for the row sums of Y and measures the whole matrix at codes 0, 8, 16, 24 and 31 only (`model_coupling`
deck, 60 AC runs). The coupling matrix K = Y - diag(row sums), whose rows sum to zero, is interpolated over VCTL by a
cubic spline and added to the group model, and the line is solved as a nodal matrix with the inner nodes eliminated
instead of an ABCD chain. K is smooth in VCTL. At tt its largest off-diagonal element at 24 GHz grows from 0.22 mS at
code 0 to 0.99 mS at code 31, and N6 loses 0.79 to 3.3 mS of conductance against the in-phase value.

The `signoff sim` run tt_full (model bench at tt on the RC extraction, commit 8149cd3) reads 0.943 deg of
disagreement, a phase range of 224.16 against the macro's 224.22 deg and a mean loss of 10.50 against 10.39 dB. The
same run's data re-read with only the diagonal of Y give 2.34 deg, and with the coupling left out (the in-phase deck)
11.99 deg, so the row would hold with each node's own admittance alone, but the whole matrix brings the loss in line. With the
macro deck on the default solver the runs fh_full and sc_noklu (commit d3353ab) read 0.925 deg at fast_hot (range
238.52 against 238.56 deg, loss 11.50 against 11.43 dB) and 1.023 deg at slow_cold (203.88 against 204.03 deg, 9.91
against 9.81 dB); Y_ii alone gives 2.32 and 2.26 deg there, and the in-phase deck 13.29 and 10.72 deg. slow_hot was
not run in this session.

The deck times from the bench's own timings at tt were: model_ctrl 80 s, model_array 403 s, model_coupling 272 s,
model_macro 1879 s and model_noise 337 s, or 50 minutes in all. That run had KLU in the macro deck, at 59 s a code,
while the default solver took 46 s a code at fast_hot and 50 s a code at slow_cold in the runs beside it. At slow_cold
the macro's op with KLU and noopiter then spent over eight minutes on code 8 and wrote about 470,000 vmax warnings
from the rppd models, so the macro deck is back on the default solver. On codes 0 and 16 at tt alone, KLU took
11.3 and 27.5 s, and leaving out noopiter took about 20 % less with the same S-parameters to every printed digit.
That was only two codes, so noopiter stays. At fast_hot on the default solver the bench took 46.5 minutes
(model_ctrl 68 s, model_array 494 s, model_coupling 311 s, model_macro 1493 s, model_noise 420 s), close to its
50-minute limit.

## The start-up bench's step limit, taken back
The 5 ns step limit of the start-up bench (section above) ran through at every corner in `signoff sim`, but in the
clean-clone CI run of commit 832c452 the slow_cold run stopped with "timestep too small" on tclk2 at 9.96 us, in the
fast supply ramp. The deck is back at its 2 ns limit, with which the CI run of the last stop ran through at every
corner; a whole run on the restored deck was not made in this session.

The stop's CI run of commit 46122dd then ran through on the 2 ns deck, but the crossing at ss with bcs passives,
1.08 V and -20 C stopped the same way (`make crossings`, "timestep too small" on pd2 at 10.0012 us), again on the
fast copy near the top of its 100 ns ramp. Both stops sit on the one straight segment of that ramp, where the time
steps grow between its two corners. The ramp is now written out with a corner every 10 ns, which makes ngspice
restart its steps at each of them. At that crossing the deck ran through with corners every 10, 2 and 1 ns
(bias_wake 99.612%, 99.611% and 99.606%, bias_startup 9.7456 uA in all three, scratch copies under `signoff sim`),
and the 10 ns version is kept because it changes the ramp least. It ran through at the four CI corners
(`signoff sim` on commit 74a0c58): bias_wake 99.918% at tt, 99.651% at slow_cold, 99.094% at slow_hot and 99.964%
at fast_hot, against 99.9185%, 99.6520% and 99.0606% at the first three before (section above). The slow_hot
reading moved by 0.03 points, because the wake copy shares the time steps that the new corners set.

## Whole-macro operating points, third pass
A profile of one sparam code at tt, on the deck of the CI run of commit 832c452 and run alone, shows where the time
goes. The macro with the extracted strip has 37145 equations. Its op
took 223 Newton iterations of dynamic gmin stepping (18.9 s, of which 8.3 s LU factoring and 5.9 s device loading),
and the 41-point sp analysis about 15 s more. Two more ways to shorten the op were tried in scratch runs and
dropped. With `gminfactor=100` the op took 207 iterations and with `gminfactor=1000` 308, with VCTL the same to
0.1 nV. An op that followed the op of the code before it, without `noopiter`, still failed plain Newton and fell back
to gmin stepping, so ngspice gains nothing from a warm start here. The test-pin bench, the other large share of a
CI run, spent 181 of its 206 s in device loading (28482 iterations at 7257 time points, 3392 equations) at tt, that
is, in the PSP evaluations of the sequencer, DAC, buffer and follower, and that bench was left as it is. The run
folder times of the CI run of commit 832c452 show signoff starting the benches in the order of the locked rows, so
the model bench starts after the test pin's 40 samples, and with about 42000 CPU seconds of benches a CI run cannot end much under 90 minutes on
8 cores. The CI time stays listed with the stop's run as its best figure (6256 s on commit 46122dd).


## Bench times of the CI run of commit 3c744e0
The clean-clone CI run of commit 3c744e0 (empty HOME, 8 cores) ended SIGNOFF PASS on both configurations after
6291 s. The times below are wall-clock minutes read from its run folders, with signoff/tamps.toml and
signoff/tamps_var.toml running side by side. Start and end count from the first bench run of signoff/tamps.toml.

| Bench | Runs | Minutes a run | Start | End | Run minutes in all |
|---|---|---|---|---|---|
| sparam | 4 | 32.6 to 41.9 | 0.0 | 41.9 | 147.0 |
| settle | 4 | 8.7 to 12.4 | 0.0 | 18.9 | 43.5 |
| system | 1 | 29.1 | 0.0 | 29.1 | 29.1 |
| buffer_loop | 4 | 6.6 to 9.8 | 12.2 | 27.5 | 33.6 |
| startup | 4 | 9.9 to 13.7 | 22.3 | 41.1 | 44.9 |
| power | 2 | 1.8 to 1.9 | 32.6 | 35.2 | 3.7 |
| testpin | 40 | 2.9 to 4.8 | 34.5 | 56.8 | 144.1 |
| flow | 1 | 1.9 | 54.4 | 56.2 | 1.9 |
| model | 4 | 35.4 to 45.5 | 55.1 | 101.1 | 163.1 |
| p1db | 1 | 36.5 | 56.1 | 92.5 | 36.5 |
| detector | 4 | 7.5 to 7.9 | 56.1 | 71.6 | 30.5 |
| dac_settle | 4 | 0.6 to 1.0 | 63.8 | 66.1 | 3.2 |
| varactor_range | 4 | 2.1 to 2.9 | 65.2 | 71.8 | 10.3 |
| ctrl_range | 10 | 0.7 to 1.2 | 69.8 | 74.6 | 9.5 |
| model_dac | 4 | 1.1 to 1.9 | 73.8 | 76.8 | 5.8 |
| varactor (tamps_var) | 4 | 5.2 to 6.9 | 0.0 | 6.9 | 25.9 |

follower_loop, follower_dc and logic took under a minute in all. signoff/tamps.toml's three planted faults took
168 s after its rows. Beside them, tamps_var's DRC, LVS and extraction took about a minute, its varactor row 7
minutes and its two layout faults 8 minutes.
The model bench, started at 55 minutes behind the test pin's samples, sets the end of the run. The start-up runs
took about twice as long as in the run of commit 832c452, which had the 5 ns step limit that was taken back.

## Test-pin reads checked for their code
The testpin row compared ATEST with VCTL at each read instant and nothing else. A sequencer that stalled, or
skipped or repeated a code at transistor level, left the two equal, and the row read met. The bench now also reads
the DAC tree's five bits (xctrl.d0 to d4) at each of the 32 read instants and prints `code_errors`, the number of
reads whose tree code is not the code that the tester expects there. A bit more than 10% of VDD away from its rail
counts as wrong, so a slow or stuck bit is an error and not a guess. A tree net that was not saved leaves the code
undefined and ends the run with an exit code, so a 0 is always a count of 32 reads. The project row `testpin_codes`
holds it at 0 under the same ten samples at every corner as the testpin row. `tests/test_testpin_reads.py` runs
the deck's own reads on made-up waveforms: a clean count with the largest error at either of two codes, a stalled
count (31 errors), one repeated and one skipped code (3), tree bits 0 and 4 swapped (16), bit 2 stuck at 0.6 VDD
(16) and a missing tree net (the run fails).

The planted fault `tests/faults/seq_startup_tied_high.patch` ties the sequencer's STARTUP input to VDD in tamps_ctrl
instead of the bias block's flag. The count then stays in reset, the tree holds code 0 for every read, and ATEST
still follows VCTL. It needs no build step, because the benches include tamps_ctrl as it is. On a patched copy of the
project (`signoff sim` runs fault_tt_nom and fault_slow_cold_nom without mismatch, and fault_s2 with two samples at
each of the four corners) all ten runs read code_errors = 31, and testpin_codes was missed in every sample. The
testpin row was met in the same runs, at 3.148 mV at worst (1.001 mV at tt and 0.495 mV at slow_cold without
mismatch), because ATEST follows the VCTL of the code that is held, and span_mv read under 1 uV. Every other bench
holds TEST low, where the tree takes CODE and the count is not used, so no other row sees this fault. Aimed at
testpin_codes, its [[fault]] entry would rerun that row's 40 runs (52 CPU seconds a run here). A second row,
`testpin_codes_nominal`, holds the same count at 0 without mismatch at the four corners, and the fault is aimed at
it, so it costs four runs, and the sign-off runs four nominal test-pin runs more.

## Test-pin bench time, third pass
The test-pin row needs 40 runs in CI, and in the CI run of commit 3c744e0 they took 144 run minutes. A scratch copy
of the tt run with `rusage all` shows where the time goes: 26967 Newton iterations at 5941 accepted and 1251 rejected
time points, 95 of 107 s in device loading. 4804 of the points lie within 20 ns after one of the 73 clock and TEST
edges (66 an edge), and most of the other 1137 are the 20 ns step limit over 22 us. The written-out corners of each
edge are not what costs, since the same run with each edge as one straight ramp took as many points (below).

Each idea was tried on a copy of a `signoff sim` run folder of the deck at commit 8bf2f41, the project's reltol of
1e-4 with gear. We take 0.01 mV on err_max_mv and span_mv as this bench's tolerance, with code_errors unchanged,
because the figures are read to 1 uV and the array's stand-in was accepted on a difference of 0.003 mV. CPU times
are user seconds from `/usr/bin/time`, with six to nine other ngspice runs on the 8 cores, so the same deck varied
by up to a half from run to run (46 and 71 s at slow_cold). The counts of points and iterations do not depend
on the load.

| Trial at tt, no mismatch | Points (rejected) | Iterations | CPU | err_max_mv | Result |
|---|---|---|---|---|---|
| deck as it was | 5941 (1251) | 26967 | 101.5 s | 1.13629 | |
| each 1 ns edge as one straight ramp instead of five corners | 5930 (1252) | 27325 | 102.0 s | 1.13629 | no gain, dropped |
| mirrored nodes of the stand-in merged (six R_b with m=2, twice the capacitance) | 5941 (1251) | 26929 | 93.8 s | 1.13631 | no gain beyond the spread, dropped |
| trapezoidal integration | 4889 (568) | 21353 | 79.7 s | 1.06366 | 0.073 mV off, dropped |
| trtol 20 instead of 7 | 4799 (638) | 21744 | 77.8 s | 1.13571 | within tolerance |
| reltol 1e-3 | 4057 (222) | 16870 | 63.7 s | 1.13632 | kept |
| reltol 1e-3, trtol 20 and the merged stand-in | 3707 (101) | 15996 | 53.9 s | 1.14417 | stops at slow_cold, dropped |

At slow_cold the scratch copies of trtol 20 read 1.20813, 2.59260 and 3.36730 mV (no mismatch, samples 1 and 2,
against 1.20605, 2.59309 and 3.36690), and those of reltol 1e-3 read 1.20703, 2.59284 and 3.36674 mV. The merged
stand-in read 1.20605 and 2.59261 mV there, and 4.09238 and 5.04285 mV at tt samples 1 and 2, every one of them
in 94 to 103 s. The three changes together (`signoff sim` runs cut_tt_nom, cut_tt_s2, cut_slow_cold_nom and
cut_slow_cold_s2) ran through at tt, but two of the three slow_cold runs stopped with "timestep too small" on a
NaN, at 17.80 us on a sequencer node and at 16.90 us on pdb, both at rising TCLK edges. The deck therefore takes
reltol 1e-3 alone. We did not find the step that produces the NaN. The looser tolerances let the steps at an edge
grow, and the edges are where the note on the timestep failures places these stops.

The deck as committed (reltol 1e-3) against the deck before, both in `signoff sim`:

| Corner and sample | err_max_mv before | after | span_mv before | after | code_errors | CPU a run before | after |
|---|---|---|---|---|---|---|---|
| tt, no mismatch | 1.13629 | 1.13632 | 643.090 | 643.090 | 0, 0 | 83.2 s | 64.6 s |
| tt, sample 1 | 4.09231 | 4.08880 | 641.668 | 641.668 | 0, 0 | 105.6 s | 66.0 s |
| tt, sample 2 | 5.04282 | 5.03886 | 641.425 | 641.425 | 0, 0 | 105.6 s | 66.0 s |
| slow_cold, no mismatch | 1.20605 | 1.20703 | 506.559 | 506.559 | 0, 0 | 86.4 s | 71.0 s |
| slow_cold, sample 1 | 2.59309 | 2.59284 | 505.388 | 505.388 | 0, 0 | 107.8 s | 65.4 s |
| slow_cold, sample 2 | 3.36690 | 3.36674 | 505.650 | 505.650 | 0, 0 | 107.8 s | 65.4 s |

The runs before are base_tt_nom, base_tt_s2, base_slow_cold_nom and base_slow_cold_s2, and the runs after are
final_tt_nom, final_slow_cold_nom and the ten-sample runs final_tt_s10 and final_slow_cold_s10 (CPU a run is the
mean of the two or ten samples). Every figure moved by less than 0.004 mV. The new deck ran ten samples at each of
the four corners without a stop (final_tt_s10, final_slow_cold_s10, final_slow_hot_s10 and final_fast_hot_s10, 66,
65, 59 and 54 CPU seconds a run), with code_errors at 0 in all 40 runs and the largest errors of 5.371, 4.460,
6.140 and 8.482 mV. That is about 41 CPU minutes for the row's 40 runs, against about 70 minutes at the CPU times
of the samples before.

Three other ideas were left alone. The deck already saves only the eight nets that it reads. The tester's period
stays at 0.6 us, the shortest that testers are told to use, because that is the worst case for settling, and the
flat stretches between edges are only a fifth of the points. The run still enters test mode from normal mode with
a TEST edge, because ATEST's overshoot after test entry at slow_cold (see the note on it) is what the hold of
four periods is there for, so an operating point already in test mode would hide it.

## The follower loop at codes 0 and 31
The follower's loop was broken with its input at VDD/2 only, while in test mode it follows VCTL from code 0 to
code 31. The follower_loop bench now also holds a DAC and buffer fed from its bias block, with their code bits from
kit cells, and takes VCTL at codes 0 and 31 from two operating points of that chain before the breaks. The source
that drives the follower's input through 100 ohm is then set to VDD/2, to code 0's VCTL and to code 31's, and the
loop is broken the same way at each level. pm_deg is the smallest of the three margins. The figures below are from
`signoff sim` runs at each corner (fl2_tt, fl2_slow_cold, fl2_slow_hot and fl2_fast_hot, schematics, no mismatch),
with the loop gain at 100 Hz.

| Corner | VCTL code 0 | VCTL code 31 | Margin at code 0 | at VDD/2 | at code 31 | Loop gain at code 0, VDD/2, code 31 |
|---|---|---|---|---|---|---|
| tt | 0.3050 V | 0.9483 V | 76.11 deg | 75.23 deg | 74.82 deg | 55.7, 58.9, 57.0 dB |
| slow_cold | 0.3832 V | 0.8899 V | 80.42 deg | 79.96 deg | 79.25 deg | 57.4, 58.6, 56.2 dB |
| slow_hot | 0.2862 V | 0.8788 V | 78.36 deg | 77.54 deg | 78.94 deg | 51.4, 54.5, 47.1 dB |
| fast_hot | 0.2392 V | 1.0996 V | 71.91 deg | 68.78 deg | 72.86 deg | 40.8, 49.2, 36.7 dB |

The smallest margin stays at VDD/2 at slow_hot and fast_hot (77.5 and 68.8 deg), so the row's figure did not move
there. At tt and slow_cold code 31 is now the worst case, 0.4 and 0.7 deg under the old figure. The loop gain
falls toward both ends of the range, most at fast_hot, where code 31 reads 12.6 dB under VDD/2, but it keeps at
least 36 dB. `tests/test_follower_loop_worst.py` runs the deck's pick of the smallest margin on set values in all
six orders. The planted follower fault (the Miller capacitor's bottom plate on VSS) still fails the row with three
breaks, at 0.93 deg at tt and -2.21 deg at fast_hot (`signoff sim` runs fcfault_tt and fcfault_fast_hot on a
patched copy after `make netlist`).
The margins in this table were read with a bootstrapped feedback ratio and stand 13 to 17 deg high; the loop's
own are in "The follower loop's feedback ratio was bootstrapped".

## The sequencer's cost taken out of the whole-macro ops
The whole macro's op spends most of its time on the sequencer's gates: at tt, code 6, the control chain alone
takes 225 iterations of dynamic gmin stepping (0.6 s on its 3218 equations), and the macro takes about as many, each
of which factors the extracted array's equations as well. The sparam and p1db benches therefore hold the macro as
two circuits of one deck. With `rf_part = 0` the deck is the control chain with the sequencer, bias block, DAC,
buffer, test path and detector, wired and loaded as in `tamps`, with the code pins driven as before; its op at each
code gives VCTL, VSH, VSM, VSL, the power-down pair and the detector's bias current. With `rf_part = 1` it is every
element on the RF path (DC blocks, inductors, the RC-extracted array, the routes, the detector with its bias, the
wire loads and the ports), with VCTL, the levels and the power-down pair from sources and the detector's bias from a
current source, all set from the chain's op at the same code. This is exact at DC, because the varactor gates and
the groups' sources draw no current. At RF the only difference is that VCTL and the level nets become AC grounds, and
they reach the line only through the 24 kohm R_b and the 5 kohm group resistors.

The control block writes the second circuit from its own run folder (`sed` on run.sp, with `rf_part=1` and without
the control section) and loads it with `source`. ngspice numbers its circuits newest first, so the RF circuit is 1.
Three traps came up on the way:
- ngspice's `shell` line takes quotes, spaces and `>` as its own, so the `sed` expressions have none and write
  their file with sed's `w` command.
- `$&vector` prints six digits, which left VCTL 1 uV off, so the chain's values are copied into the const plot as
  vectors and `alter` takes them whole.
- `.option` lines inside `.if` apply to both circuits, so each circuit's solver is set with the `option` command
  after `setcirc`.

The chain keeps the default solver and gmin stepping, which reached every code at every corner in the whole macro.
The RF circuit runs on KLU, where the sp analysis takes 1.0 s against 30.8 s on the default solver (tt, code 6,
scratch run). Its op stalled in gmin stepping on KLU (1604 iterations, 27.8 s), so it uses source stepping
(`gminsteps=0`, 83 iterations, 1.6 s). On the whole macro, source stepping ended in NaN at slow_cold, which is why
the chain keeps gmin stepping.

The sparam bench, old deck (commit 1fbeebd) against the new one, was run with `signoff sim` on the same build of the
extracted strip, with up to ten other ngspice runs on the 8 cores. The S-parameters were compared point by point
over 32 codes and 41 frequencies:

| Corner | Old deck | New deck | Largest difference, S21 phase / S21 / S11 | Figures of both decks |
|---|---|---|---|---|
| tt | 1515 s (sp_old) | 190 s (sp_new3) | 0.0023 deg / 0.0002 dB / 0.0012 dB | 224.4 deg, -15.16 dB, 10.32 dB, 0 reversals, 0.4176 deg/mV |
| slow_cold | 2065 s (sp_old) | 200 s (sp_new3) | 0.0018 deg / 0.0001 dB / 0.0013 dB | 204.1 deg, -14.74 dB, 9.751 dB, 0 reversals, 0.4795 deg/mV |

VCTL from the chain's op differs from the whole macro's by at most 2 uV (code 31 at tt), where the macro's gmin
stepping ends. We take 0.01 deg of S21 phase and 0.01 dB as this bench's tolerance. At slow_hot and fast_hot the new
deck ran through (sp_new4) and printed the figures of the CI run of commit 3c744e0 to every digit: 204.7 and
238.8 deg, -14.66 and -15.53 dB, 9.607 and 11.36 dB, and 0.4232 and 0.3725 deg/mV.

The p1db bench is split the same way, and its tone runs on the RF circuit. The chain cannot follow the 1.2 ns of the
tone, so it was never part of the answer. The gain is smaller here, because the time goes into the RF transient
(at tt, 468 time points and 1371 iterations for the first 0.3 ns, scratch run). Old deck (p1_base) against new
(p1_new1), tt, on a loaded machine:

| Code | Old deck | New deck |
|---|---|---|
| 0 | -6.58245 dB small-signal, P1dB 7.7719 dBm at a gate peak of 1.13441 V | -6.58241 dB, 7.76509 dBm at 1.13444 V |
| 16 | -10.669 dB, at least 8 dBm (1.48049 V) | -10.6689 dB, at least 8 dBm (1.48049 V) |
| 31 | -13.843 dB, at least 4 dBm (1.46201 V) | -13.8429 dB, at least 4 dBm (1.46199 V) |
| run | 1904 s | 1306 s |

We take 0.01 dB of P1dB as its tolerance. Loosening the time step does not pay here. At reltol 1e-3, trtol 20 or
trapezoidal integration, RFOUT's amplitude over the first level moved by -0.97, -0.21 and +0.05 dB, and its phase
by 16, 4.7 and 1.5 deg (scratch runs of the first 0.3 ns), so the deck keeps its steps.

## Other bench cuts of this pass
Each cut was run with `signoff sim` against the deck of commit 1fbeebd (a worktree of that commit, the same build)
or against the figures that the same deck gave before, as named. All the machine's cores were in use by other runs,
so the times compare only roughly.

| Bench | Cut | Corner | Before | After | Figures before | Figures after |
|---|---|---|---|---|---|---|
| startup | the wake copy, the only one with the array, in its own circuit for 1.5 us instead of 11 us | tt | 9.9 to 13.7 min a corner in the CI run of commit 3c744e0 | 234 s (su_new1) | 10.8422 uA, 99.918% (commit 74a0c58) | 10.842 uA, 99.918% |
| startup | same | slow_cold | same | 204 s (su_new1) | 7.26618 uA, 99.651% (commit 74a0c58) | 7.2662 uA, 99.644% |
| system | bursts of 1.3 ns instead of 2.4 ns, read 0.2 ns after the envelope is up over 12 cycles instead of 21 | tt | 975 s, 11001 time points (sys_base) | 463 s (sys_new2) | 225.243 deg, 0.27005 deg | 225.240 deg, 0.27153 deg |
| varactor | one two-port sp a bias point instead of two ac runs | tt | 226 s (var_base1) | 88 s (var_new2) | q_min 7.2874, onset 0.36 V, ratio 1.7558 | the same to every printed digit |
| varactor | same | slow_cold | 248 s (var_new1, old deck) | 88 s (var_new2) | q_min 7.2214, onset 0.44 V, ratio 1.8517 | the same to every printed digit |
| varactor_range | the chain's two ops in their own circuit, the array on KLU | tt | 138 s (vr_base1) | 14 s (vr_new1) | ratio 1.9434, Q 13.586 and 7.5055 | ratio 1.9434, Q 13.586 and 7.5052 |
| varactor_range | same | slow_cold | 156 s (vr_base1) | 17 s (vr_new1) | ratio 1.8669, Q 14.834 and 7.269 | ratio 1.8669, Q 14.834 and 7.2687 |

The tolerances we take are 0.01 points of bias_wake, as before, 0.01 deg of margin and of the system bench's phases,
and 0.001 of Q. The start-up wake copy sat in power-down from its op until the release at 10 us, so releasing it
0.5 us after its op changes nothing but its own time steps. The system bench's probe run (sys_base) read each burst
over a window from 0.2 ns after the envelope was up as well as over the late window. The two agreed within 0.01 deg
at code 0 and 0.004 deg at code 31, and the next run read the same phases over 12 cycles. The varactor bench's
port sources hold the same 50 ohm at each node as the probes they replace, and each S11 gives the node's admittance
with the other port as its load, as before. The varactor_range change moves Q at code 31 by 0.0003. The old deck
passed VCTL through a six-digit string, and the new one passes it as a vector.

The new varactor and startup decks ran through at the other corners (var_new3: q_min 7.3573 and 7.3684).

Source stepping was also tried for the buffer_loop bench's ops. At tt it took 137 s against 384 s (bl_new1 against
bl_base1) with the same margins to 0.001 deg, but the log showed that source stepping had failed on four of the six
ops, which ngspice then solved by its transient fallback. In the CI run of commit 3c2001b the same happened on all
eight ops at slow_cold, and signoff noted that an op had converged only by that fallback. A loop broken for its
margin must start from a real op, so the deck is back on gmin stepping. On the new code window it read 74.004,
73.601, 74.167 and 73.804 deg at tt, slow_cold, slow_hot and fast_hot with no fallback (bl_rev, 98 to 170 s a run
with three other runs beside it), the same as the CI run of commit 3c2001b to 0.001 deg. Source stepping was also
tried for the settle bench's op in power-down. At tt it found the same solution as gmin stepping in 236 against 1311 iterations, but at slow_cold
the op failed and the transient stopped (st_new1), so settle keeps gmin stepping.

## The model bench's run time
In the CI run of commit 3c744e0 the model bench took 35 to 45 minutes a corner, and two thirds of that was its
whole-macro deck: 32 operating points of 37145 equations, each crawling through dynamic gmin stepping because of
the sequencer's gates. Three changes bring it to 9.3 CPU minutes at tt, 11.5 at slow_cold, 7.3 at slow_hot and
8.0 at fast_hot, with every printed figure within the tolerances below. That is still above the 8 minutes a corner
we aimed at, and about half of it is the noise deck.

The macro's transistor run is now split. The control deck already solved tamps_ctrl with the sequencer as
transistors, its pins fed as in the macro and the detector loading IB_DET and VDET, once a code. It now also writes
PDI, PDB, IB_DET and VDET, and the macro deck holds only the RF path: tamps_line with the RC-extracted array, the DC
blocks, the detector with its bias, the wire loads of the macro and the two ports. VCTL, the three levels and the
detector's bias are set per code from the control deck's op at the same corner. This is exact at DC, since the
varactor gates and the groups' sources draw no current, and every transistor of the macro still sets the figures.
The RF circuit's op takes about 8 Newton iterations a code, but on the default solver the sparse reordering of its
34k equations took 148 of the deck's 199 s at tt (scratch run with `rusage all`). With KLU the same deck took 48 s,
and its S-parameters agreed with the default solver's within 1e-7 deg. We take 0.01 deg and 0.01 dB at 24 GHz as
the tolerance of the split against the whole macro. The two ways, at every code, read:

| Corner | S21 phase, largest difference | S21 magnitude | S11 | Runs |
|---|---|---|---|---|
| tt | 0.00068 deg (code 7) | 0.00008 dB | 0.00027 dB | base_run/spec/model/tt against final_tt |
| slow_cold | 0.00056 deg (code 5) | 0.00007 dB | 0.00025 dB | base_run/spec/model/slow_cold against new_sc2 |

The `model_split` bench of `records/model_runs.toml` (`python3 -m model.bench --check-split`) runs both ways in one
folder. At tt (run split_tt) it printed the same three differences as the first row, with 793 CPU seconds for the
whole macro against 34 s for the RF path. It was not run at the other corners.

The array and coupling decks now run at 1 GHz steps (11 points) instead of 0.25 GHz steps, and the admittances
are interpolated over the band by a cubic spline. We re-read the array and coupling data of the tt run above
(base_run) with fewer frequencies. With 11 points the phase at 24 GHz is measured, not interpolated, and S11 over
the band moved by less than 1e-7 dB. With 9 points, where 24 GHz falls between two of them, the model's phase moved
by 3e-7 deg at most, and with 5 points by 2e-5 deg. The tolerance we take for this cut is 0.001 deg and 0.001 dB. An analysis of the array at 11 points still costs about 0.8 s, most of it op and setup,
so these decks gained only a fifth of their time.

The noise deck ran nine operating points of the chain with the line: two for the lone R_b's resistance and noise,
two separate ops at the check codes 0 and 31 and one inside each of the five noise analyses. With
`.option keepopinfo` every noise analysis keeps its op as a plot, so VCTL and the levels at the check codes and the
R_b's resistance are read there. Six ops are left, at about 45 CPU seconds each at tt (223 iterations, of which
20 s are factoring) and 65 s at slow_cold. The figures of this deck are unchanged to every printed digit.

Tried and dropped:

- A coarser VCTL grid for the group sweeps (80 mV instead of 40 mV) moved the model's phase by up to 1.59 deg at tt,
  because the groups' C(V) is steep. Whole matrices at codes 0, 16 and 31 instead of five codes moved it by
  0.47 deg. Both were read from the tt run's data, and both are far outside a useful tolerance.
- Four copies of the array in one circuit, one a bias group, so that one analysis would serve all four sweeps:
  three points took 58 s of analysis against 2.5 s for one copy (scratch runs at tt).
- KLU for the noise deck: ngspice stops with "Noise simulation is not (yet) supported with 'option KLU'".
- The lone R_b moved out of the noise circuit into a small deck of its own. Without it the op at code 24 at
  slow_cold failed dynamic gmin, true gmin and source stepping and fell back to a transient op, which had not ended
  after 12 minutes (the run was stopped). With the R_b in the circuit the same op converged in dynamic gmin
  stepping (base_run, and a scratch run of that code alone). The op's path depends on the order of the matrix, so
  the noise circuit is kept as it was.

Two cuts of the noise deck would bring the bench under 8 minutes, and neither was made. Noise at codes 0, 16 and 31
only would save two of its six ops, but the VCTL noise interpolated at codes 8 and 24 from the tt run's values
would be 3% and 0.3% off, which moves the jitter of those codes by as much. The sequencer's outputs could also be
set from the control deck's op like the RF path's bias (the whole macro with its code lines driven took 75
iterations at tt instead of 335), but sources would then stand in for the sequencer between the code pins and the
DAC in that deck.

Figures and deck times before (the deck of commit 1fbeebd) and after (commit 0caf3b0), from `signoff sim` on the
same build of the RC-extracted strip, with run folders under /tmp/modelcost. Times are wall seconds from the bench's
own timings, with 8 to 13 ngspice runs of other work on the 8 cores, and the ngspice CPU seconds that the bench now
prints. The before runs printed no CPU times.

| Figure | tt before | tt after | slow_cold before | slow_cold after |
|---|---|---|---|---|
| phase_err_max_deg | 0.780201 | 0.780053 | 0.843482 | 0.843225 |
| phase_range_deg | 224.349 | 224.349 | 204.035 | 204.035 |
| phase_range_circuit_deg | 224.38 | 224.38 | 204.124 | 204.123 |
| il_mean_db | 10.4195 | 10.4195 | 9.83653 | 9.83653 |
| il_mean_circuit_db | 10.3241 | 10.3241 | 9.75148 | 9.75146 |
| s11_max_db | -15.1642 | -15.1642 | -14.7366 | -14.7366 |
| inl_max_lsb | 0.367367 | 0.367367 | 0.402533 | 0.402533 |
| inl_fit_max_lsb | 0.312858 | 0.312858 | 0.337971 | 0.337971 |
| dnl_max_lsb | 0.0898558 | 0.0898558 | 0.0955702 | 0.0955702 |
| lsb_mv | 20.7505 | 20.7505 | 16.344 | 16.344 |
| array_load_shift_uv | 7 | 7 | 1 | 1 |
| vctl_noise_max_uv | 398.502 | 398.502 | 343.009 | 343.009 |
| rb_noise_max_uv | 62.9943 | 62.9943 | 60.441 | 60.441 |
| rb_corner_min_mhz | 14.0894 | 14.0894 | 13.7272 | 13.7272 |
| rppd_noise_ratio | 1 | 1 | 0.999999 | 0.999999 |
| jitter_max_mdeg | 151.589 | 151.589 | 149.803 | 149.803 |
| jitter_vctl_max_mdeg | 151.406 | 151.406 | 149.586 | 149.586 |

| Deck | tt before | tt after | slow_cold before | slow_cold after |
|---|---|---|---|---|
| model_ctrl | 34 s | 49 s (CPU 46 s) | 49 s | 56 s (CPU 50 s) |
| model_array | 157 s | 126 s (CPU 123 s) | 131 s | 121 s (CPU 108 s) |
| model_coupling | 104 s | 111 s (CPU 93 s) | 119 s | 98 s (CPU 89 s) |
| model_macro | 1140 s | 52 s (CPU 45 s) | 1766 s | 43 s (CPU 40 s) |
| model_noise | 316 s | 251 s (CPU 250 s) | 525 s | 631 s (CPU 400 s) |
| whole bench | 1751 s | 589 s (CPU 557 s) | 2590 s | 949 s (CPU 688 s) |

The runs are base_run (before, tt and slow_cold in one `signoff sim`), final_tt and new_sc2 (after). The load on
the machine changed during the runs, so the wall times of the small decks moved both ways. The noise deck at
slow_cold after ran under the heaviest load (400 CPU seconds in 631 s), and its CPU time is the figure to compare,
with six full ops in place of nine.

The final bench also ran once at slow_hot and fast_hot (runs final_sh and final_fh, model code of commit 0caf3b0):

| Corner | phase_err_max_deg | phase_range_circuit_deg | il_mean_circuit_db | array_load_shift_uv | jitter_max_mdeg | ngspice CPU |
|---|---|---|---|---|---|---|
| slow_hot | 0.600823 | 204.74 | 9.6071 | 1 | 179.79 | 437 s (noise 160 s) |
| fast_hot | 0.762712 | 238.80 | 11.355 | 88 | 166.69 | 478 s (noise 179 s) |

The split was not compared with the whole macro at these two corners. At fast_hot the levels at code 31 sit 88 uV
higher with the array on than in the control deck (VCTL 20 uV lower), from the raised groups' leakage when hot. A
separate op of the noise circuit at that code (scratch run) gave the same values, so this is the circuit and not
the kept operating point. The RF path is biased from the control deck, so the raised groups' bias (VCTL less
the level) at that code is 0.11 mV higher than in the whole macro. That is at most 0.07 deg at the steepest slope
of 0.6 deg/mV, and the bench allows a shift of 0.2 mV.

`make sweep` and `make spread` were not run in full. Their two benches ran once at tt through
`records/model_runs.toml` on the new code (run rec_tt): model_sweep wrote its 1312 rows and printed the model's
phase range of 224.35 deg, as the model bench does, and model_spread's nominal run printed 224.38 deg.

## Even phase steps at every corner
The code-to-phase map was even only at tt. In the CI run of commit 3c744e0 the RMS of the relative phase at 24 GHz
against its least-squares line over the 32 codes was 2.34 deg at tt, 2.00 at slow_cold, 4.50 at slow_hot and 9.80
at fast_hot. At fast_hot codes 21 to 31 shrank from 9 to 2 deg a step, because VCTL ran onto the top of the C(V)
rise, and at slow_hot codes 0 to 3 gave 2 to 3 deg a step, because code 0 sat below the onset. The sparam bench now
prints both figures (phase_rms_error_deg, and phase_dnl_lsb, the largest |step / mean step - 1| with the mean step
from codes 0 and 31), and the project rows phase_rms_error (at most 2 deg, we aim at 1.5) and phase_dnl (at most
0.5) hold them at every corner.

### Where the window has to sit
The `model_window` bench of `records/model_runs.toml` (`model/window.py`, described in the model's documentation)
gives the line's phase at 24 GHz against VCTL at one corner, from the RC-extracted array. Its runs on the old
control chain (`signoff sim`, one corner each, run folders /tmp/window/win0_CORNER) read RMS errors of 2.25, 2.11,
4.57 and 9.68 deg at tt, slow_cold, slow_hot and fast_hot, within 0.12 deg of the CI run. The curves show that the
top of the useful range, where the VSH group is fully on, sits near 0.90 V at every corner, while the onset follows
the threshold. The old chain missed both ends:

| Corner | Old code 0 (V) | Old code 31 (V) | Even window on the model's curve (V) |
|---|---|---|---|
| slow_cold | 0.383 | 0.890 | 0.41 to 0.90 |
| slow_hot | 0.286 | 0.879 | 0.34 to 0.90 |
| tt | 0.305 | 0.948 | 0.33 to 0.91 |
| fast_hot | 0.239 | 1.100 | 0.25 to 0.91 |

At fast_hot the span was too wide because RD2 was an rhigh. With bcs passives and 85 C together the feedback gain
reached about 2.6 against 2.0 at slow_cold, so VCTL covered 0.86 V where about 0.66 V was wanted. The same gain put
code 31 73 to 96 mV over its ceiling at ss with bcs passives and -20 C. At the bottom, the replica follower runs in
weak inversion, where its Vgs falls by about 1.1 mV/K, so code 0 dropped 97 mV from slow_cold to slow_hot while the
onset moved about 70 mV.

### The choice
The curve does not depend on the control chain, so we tried each candidate against it with VCTL per code from the
model's control deck alone (scratch copies, about 70 s a corner):

- A gain of exactly 2 (RD2 an rppd twin of RD1) mends fast_hot and the passive crossings, but it leaves slow_hot at
  191.7 deg and code 31 at slow_cold at 0.934 V, because the window must still widen by about 10% from -20 to 85 C.
- Half of RD2 in rhigh brings that growth back, and with it the spread over the res corners: fast_hot read an RMS
  error of 3.2 deg at the best setting.
- rsil grows by 3100 ppm/K and sits 14% low at bcs, so at fast_hot heat and bcs cancel, at slow_cold cold and wcs
  cancel, and at slow_hot both widen the window. In RD1 it would need several thousand squares. Inside the DAC
  string it is small, and that is what we built.

The landed chain:

| Part | Now | Before | Why |
|---|---|---|---|
| String units | 193 ohm rppd (2 x 1.219 um) in series with 193 ohm rsil (1 x 26.5 um) | 404 ohm rppd | the span follows the rsil half over temperature and res corners |
| Steps 0 to 4 and 28 to 31 | 241 plus 241 ohm (482 ohm) | 404 ohm | the C(V) rise is softer at both ends; VCTL bends by up to 0.29 of its end-point LSB, inside dac_dnl |
| Bottom leg | seven 376 ohm rsil units | six 404 ohm rppd units | code 0 rises with temperature on top of the replica |
| Top leg | 47.4 kohm rppd | 49.2 kohm | code 31 near 0.90 V at every corner |
| RD2 | rppd, RD1's geometry (gain 2) | rhigh, 37.9 kohm | the gain no longer follows temperature or the passive corner |
| Replica MR | 20 um in two fingers | 40 um in four | twice the density lifts code 0 by about 20 mV and trims its temperature slope |

![phase against VCTL](window.png)

The plot is the model's phase curve of the RC-extracted array at each corner (runs /tmp/window/win0_CORNER) with the
landed chain's VCTL per code from its model_dac runs (/tmp/window/md4_CORNER), drawn by
`python3 -m model.window --plot RUN... --levels RUN...`. On those curves the landed window reads:

| Corner | VCTL, codes 0 to 31 (V) | Range (deg) | RMS error (deg) | Phase DNL |
|---|---|---|---|---|
| slow_cold | 0.403 to 0.906 | 207.2 | 1.20 | 0.30 |
| slow_hot | 0.329 to 0.899 | 205.6 | 1.38 | 0.37 |
| tt | 0.323 to 0.911 | 212.7 | 0.69 | 0.20 |
| fast_hot | 0.242 to 0.917 | 217.3 | 0.98 | 0.29 |

### Three cuts that missed
The first cut had 60% rsil in each unit, 482 ohm steps at the top two codes only, a 47.7 kohm top leg and seven
404 ohm bottom units. Its varactor ratio at slow_cold was 1.849 against the row's 1.85 (varactor_range, run
/tmp/window/vr1_slow_cold), because code 0 had moved 26 mV up the onset (53.7 fF against 53.0 fF before) while
code 31 stayed at 0.895 V. Shortening the top leg lifted code 31, but it also put code 31 at slow_hot 6 mV above
slow_cold's, and the two share the ceiling of VDD - 0.15 V. With half rsil in each unit, code 31 moves 7 mV down when
hot and 5 mV up when cold, and widening the top three steps instead of two brought fast_hot's RMS error from 1.62 to
1.27 deg on the model. That cut met every row at the four corners, but at ss with bcs passives and -20 C the ratio
read 1.846, because the string's rsil half sits low at bcs and narrows the window there. The bottom units went from
404 to 376 ohm and the top leg to 47.4 kohm, which moves code 0 down by about 6 mV and code 31 up by about 3 mV.
Code 31's headroom at slow_cold under mismatch is the price: 6.1 mV in the worst of ten samples, against 20.2 mV
before.

### Runs of the landed chain
Every run is `signoff sim` on the RC-extracted array with the other leaves as schematics, on commit 0e79245 and the
sparam deck from the merge of main (the control chain's op solved in its own circuit, about 2 minutes a corner),
run folders /tmp/window/sp4_CORNER, vr4_CORNER, cr4_CORNER, md4_CORNER and ds4_CORNER.

| Figure | Row | slow_cold | slow_hot | tt | fast_hot |
|---|---|---|---|---|---|
| phase_range_deg | >= 180 (aim 200) | 207.6 | 205.7 | 213.3 | 217.7 |
| phase_rms_error_deg | <= 2 | 1.147 | 1.259 | 0.663 | 1.000 |
| phase_dnl_lsb | <= 0.5 | 0.305 | 0.366 | 0.197 | 0.297 |
| slope_max_deg_per_mv | <= 0.6 | 0.480 | 0.423 | 0.418 | 0.372 |
| s11_max_db | <= -10 | -14.97 | -14.99 | -15.38 | -15.53 |
| il_mean_db | <= 12 | 10.02 | 9.99 | 10.26 | 10.70 |
| varactor_range ratio | >= 1.85 | 1.876 | 1.867 | 1.886 | 1.888 |
| code 31 VCTL (V) | | 0.906 | 0.899 | 0.911 | 0.917 |
| code31_headroom, worst of 10 samples (mV) | >= 0 | 6.10 | 13.18 | | |
| dac_dnl (model_dac, LSB) | <= 0.5 | 0.293 | 0.294 | 0.285 | 0.279 |
| dac_settle settle_max_ns | <= 20 | 11.4 | 13.8 | 10.85 | 10.75 |
| dac_settle step_min_mv | >= 0.5 | 6.29 | 6.97 | 7.33 | 8.44 |

At slow_cold the buffer loop read 73.60 deg (73.80 at fast_hot), the settle bench 1.749 mV after a wake and 1.731 mV
after a full-scale step, and the power bench 0.319 mW active at tt (runs bl4_CORNER, st4_slow_cold, pw4_tt). The
other benches were not rerun on this chain: settle and buffer_loop at slow_hot and tt, startup, testpin, system,
p1db, the follower benches and the model bench.

The figures of the CI run of commit 3c744e0 were 204.1 to 238.8 deg of range, a ratio of 1.867 at slow_cold and
20.2 mV of headroom. The ranges are lower at tt and fast_hot because the window no longer runs onto the plateau, and
the insertion loss at fast_hot fell from 11.36 to 10.70 dB for the same reason.

### Crossings
ctrl_range now runs at every crossing with its ten mismatch samples, and the crossings configuration holds code 31's
ceiling there with the row code31_headroom_crossing. At ss with bcs passives, -20 C and 1.08 V, where the old chain
put code 31 73 to 96 mV over its ceiling, the worst of ten samples now has 10.8 mV left. The sparam, varactor_range
and ctrl_range crossings were rerun on commit 0e79245 (`doc/crossings.md`, written from those runs alone). The other
benches' crossings were not rerun on this chain, and their last table, on the old chain, is the one of commit 1fbeebd.

At ff, 85 C and 1.08 V the varactor ratio reads 1.848 against the row's 1.85 (1.966 on the old chain), so the case
stands in signoff/pending. The window there runs from 0.216 to 0.783 V, because the DAC is ratiometric to VDD and the
replica's Vgs is low when fast and hot, while the top of the C(V) rise sits nearer 0.85 V. Lifting code 31 there by
about 6 mV would meet the row, but the same change at slow_cold would eat the 6.1 mV of headroom left under
mismatch. A code 31 that follows VSH and the threshold instead of VDD would mend both, and needs the buffer's top
reference rather than a resistor value. At ss, 1.32 V and -20 C the RMS error is 1.995 deg, just inside its row,
for the opposite reason: the window widens with VDD faster than the cold curve does.

## A row with samples is judged at tt alone
In the CI run of commit 3c2001b the new row testpin_codes was judged on the ten tt samples only, although every one
of the 44 test-pin runs printed code_errors = 0. signoff judges a row with samples at the typical corner unless the
row names its corners, as the locked testpin row does. The row now lists the four corners with its reason, so its
40 values are those of the testpin row's runs and cost nothing more.

## Bench times of the CI run of commit 80ee5f2
The clean-clone CI run of commit 80ee5f2 (empty HOME, 8 cores) ended SIGNOFF PASS on both configurations after
1224 s, against 6291 s for commit 3c744e0. Installing and building took about a minute, and signoff/tamps.toml's
benches ended 18.8 minutes after its first run started. The CPU seconds below are each run's ngspice process time
(user and system), read from /proc every 2 s while the run went on, so a run shorter than 2 s may be missing or
short. The model bench's figure counts only its ngspice decks, not its Python. Start and end are wall-clock minutes
from the first bench run of signoff/tamps.toml, read from the run folders. signoff/tamps_var.toml ran beside it.

| Bench | Runs | ngspice CPU s | Wall minutes a run | Start (min) | End (min) |
|---|---|---|---|---|---|
| model | 4 | 1863 | 8.0 to 9.9 | 0.0 | 9.9 |
| sparam | 4 | 451 | 2.5 to 3.2 | 0.0 | 3.2 |
| varactor (tamps_var) | 4 | 212 | 1.3 to 1.4 | 0.0 | 1.5 |
| fault layout_n0_stack_single_cut (tamps_var) | 4 | 214 | 1.3 to 1.4 | 1.9 | 3.3 |
| p1db | 1 | 722 | 12.4 to 12.4 | 2.5 | 14.9 |
| system | 1 | 330 | 5.8 to 5.8 | 2.7 | 8.4 |
| startup | 4 | 451 | 1.9 to 2.1 | 2.7 | 7.0 |
| settle | 4 | 597 | 2.2 to 2.8 | 6.7 | 11.3 |
| buffer_loop | 4 | 477 | 1.4 to 2.9 | 8.8 | 11.7 |
| detector | 4 | 560 | 2.3 to 2.4 | 9.9 | 13.3 |
| testpin | 44 | 2177 | 0.7 to 1.0 | 11.2 | 18.8 |
| follower_loop | 4 | 4 | 0.0 to 0.0 | 16.5 | 16.6 |
| power | 2 | 93 | 0.8 to 0.9 | 16.6 | 17.4 |
| logic | 1 | none (no ngspice) | 0.0 to 0.0 | 16.6 | 16.6 |
| flow | 1 | none (no ngspice) | 0.9 to 0.9 | 16.6 | 17.5 |
| follower_dc | 4 | 0 | 0.0 to 0.0 | 16.7 | 16.7 |
| dac_settle | 4 | 61 | 0.3 to 0.3 | 16.7 | 17.3 |
| varactor_range | 4 | 26 | 0.1 to 0.1 | 17.0 | 17.3 |
| ctrl_range | 10 | 219 | 0.3 to 0.5 | 17.2 | 18.0 |
| model_dac | 4 | 155 | 0.5 to 0.8 | 17.6 | 18.4 |
| fault dac_unit_wrong_material | 4 | 117 | 0.4 to 0.6 | 18.8 | 20.0 |
| fault seq_startup_tied_high | 4 | 127 | 0.5 to 0.6 | 18.8 | 20.0 |
| fault follower_cc_to_vss | 4 | 7 | 0.0 to 0.1 | 18.8 | 19.0 |
| fault seq_skips_code | 1 | none (no ngspice) | 0.0 to 0.0 | 18.9 | 18.9 |

The benches hold 8864 ngspice CPU seconds in all, against about 42000 in the CI run of commit 3c744e0. The p1db
bench, a single 12.4-minute run of the tone at tt, is now the longest run. It starts third, so the run's end is set
by the test pin's 44 runs and the faults after them. On two cores the same work would take about 75 minutes of
benches, an estimate that was not run.

## The follower loop's feedback ratio was bootstrapped
The follower_loop bench formed the loop gain as an * v(INN) / v(ATEST) and took the feedback ratio v(INN) / v(ATEST)
from the closed-loop run driven at VCTL's source. In that run INP moves with INN, so the gate load of the 32 um by
4 um input device on the divider tap is bootstrapped and drops out of the ratio; in the loop as it runs, the input
source is at AC ground and the tap poles of both inputs stay in the loop. The bench printed 74.68, 79.4, 77.54 and
68.72 deg (tt, slow_cold, slow_hot, fast_hot, CI run of commit 80ee5f2), 13 to 17 deg above the loop's margin, and
would have passed a follower under 45 deg. The same 40 kohm nulling resistor's "66 to 81 deg" above and the table in
"The follower loop at codes 0 and 31" were read the same way.

The bench now breaks the loop at the top of the feedback divider, between ATEST and XRF[0], on the netlist as drawn.
A series source vz there draws y11 vz from ATEST and y21 vz from F_[1], where y are XRF[0]'s two-port admittances,
so the closed loop's responses to unit currents at ATEST and at F_[1] give the voltage injection, and the one at
ATEST is the current injection; Middlebrook's double injection combines them. Two copies of XRF[0] in the deck,
set to its operating point at each input level, give y11, y21 and y12. VCTL's source stays at AC ground throughout.
Two checks were made:
- A scratch copy of the netlist with XRF[0] moved to a node of its own, and a real series source and shunt current
  source there, gave the same margins, unity-gain frequencies and loop gains to every printed digit at all four
  corners and all three input levels (decks built from this bench's runs; not committed).
- `tests/test_follower_loop_break.py` runs the deck's own lines on a two-stage linear loop with a Miller capacitor,
  a tester load and a divider whose top segment has a capacitor at each end, against the return ratio of its first
  stage; they agree to 4e-13. With the y21 term left out the same test reads an error of 24.6.

`signoff sim` runs fl3_tt, fl3_slow_cold, fl3_slow_hot and fl3_fast_hot (schematics, no mismatch) read:

| Corner | Margin at VDD/2 | at code 0 | at code 31 | UGF at VDD/2, code 0, code 31 | Loop gain at 100 Hz |
|---|---|---|---|---|---|
| tt | 58.81 deg | 59.61 deg | 58.65 deg | 732, 726, 722 kHz | 59.2, 56.3, 58.4 dB |
| slow_cold | 66.42 deg | 66.76 deg | 66.50 deg | 569, 570, 546 kHz | 58.9, 57.9, 55.4 dB |
| slow_hot | 63.77 deg | 64.42 deg | 67.83 deg | 574, 569, 510 kHz | 54.8, 52.6, 44.3 dB |
| fast_hot | 51.25 deg | 55.01 deg | 51.44 deg | 862, 776, 852 kHz | 49.6, 41.4, 47.8 dB |

The CI run of commit e734de8 read the same four margins. The row still holds, with 6.2 deg to spare at fast_hot, so
the circuit is unchanged. The planted fault (the Miller capacitor's bottom plate on VSS) reads -7.06 deg at tt and
-9.83 deg at fast_hot on a patched copy, so the row still catches it.
In the CI run of commit ee6164d every op of the bench, eleven a corner, converged by dynamic gmin stepping without
falling back to a transient op; during the stepping ngspice warned of a singular matrix at xdut.d_[11] (slow_cold,
three times) and xdut.xz (tt, once).

`make crossings` was rerun on commit 7298e37, every bench at every crossing, and `doc/crossings.md` is written from
those runs. The follower's worst margin at a crossing is 52.39 deg, at ff, 1.08 V and 85 C (68.2 deg on the old
bench), and every row there is met except the varactor ratio at that crossing, 1.848 against 1.85, as before. The
other benches repeated the table of commit ebb209b except two figures: buffer_loop at ff, 1.08 V and -20 C read
73.109 against 73.112 deg, and startup at ss with bcs passives 99.63% against 99.61% of the final reference 60 ns
after a wake. Neither bench file changed between the two commits. Magic's extraction of the array names its
internal nodes differently from one build to the next (this checkout's tamps_var_rf.spice and the CI clone's of
commit e734de8 differ from their seventh line on), and both benches hold the array; the startup bench at
slow_cold read 99.6442% in two `signoff sim` runs on this checkout's build and 99.6576% in that CI run. That is the
likely cause; it was not checked further. The datasheet's share at slow_cold moved from 99.65% (CI run of commit
80ee5f2) to 99.66% (CI run of commit e734de8) in the same way, and read 99.67% in the CI run of commit ee6164d.
