# Trim current settles 1.5 to 2.5 us after release

Seen: benches/trim_wake.sp (bias and trim out of power-down, code 511, folding nodes held a source-drain
voltage below VDDA) gave the differential trim current within 1 % of its final value 2.41 us after release at
tt with the cascoded array and no kick. The wake needs it within about 0.9 us.

Cause: two parts. The bias's 1 uA first slews both gate lines up from VSS, which takes about 1.2 us at tt.
After that the reference gate line settles with the diode's own time constant, its gate capacitance over the
diode's gm, about 0.3 us at tt and 0.35 us at slow_cold. From any kick that lands 10 % off, this tail alone
takes 0.7 us to reach 1 %.

Tried: a capacitor from PDB onto ITRIM, which pushes the charge of both lines in through the cascode diode as
PDB rises. The charge the lines need differs by about two between fast and slow_cold, so a fixed capacitor
overshoots at one end and falls short at the other.

| Kick | tt | slow | slow_cold | fast |
|---|---|---|---|---|
| none | 2.41 us | | | |
| 1.2 pF | 1.67 us | 0.34 us | 2.79 us | 1.51 us |
| 2 pF | 1.47 us | 2.13 us | 2.49 us | 0.71 us |
| 2 pF, bottom plate and 0.5 um pulls | 1.48 us | 2.13 us | 2.49 us | 0.74 us |
| 3 pF | 1.95 us | 2.58 us | 2.07 us | 1.41 us |

Fix: none yet. The 2 pF kick stays, since it halves the time at tt and fast. The tail needs more gm on the gate
line during the wake, either a buffered gate line or a reference diode with more current for the first
microsecond, because a gate line of less area gives up the unit matching that trim_step needs.
