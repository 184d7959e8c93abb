# Operating point NaN on the clocked trim search

Seen: benches/trim.sp with 8 samples failed its operating point in 5 of 32 runs (slow_cold samples 5 and 6,
fast samples 2, 5 and 8). Gmin and source stepping and the transient fallback all failed, and every node
voltage was NaN. The search runs the whole modulator out of power-down with the rig's 1 Tohm shunt.

Tried: the 14 power-down pulls between the units and their cascodes were 0.15 um wide, and slow_cold sample 5
converged once they were 0.5 um wide. The full run with the wider pulls then failed at slow_cold samples 2, 5
and 6 and fast samples 2, 5 and 8, so the first result came from the changed draws, not from the width.

Cause: not found. It follows the mismatch draw, at the cold and fast corners only.

Fix: the trim bench shunts every node at 10 Gohm. With the same draw and deck, the operating point of
slow_cold sample 2 then converged. A node at VCM loses 55 pA to the shunt, the same on both virtual grounds.
The pulls stay at 0.5 um x 2 um.
