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
