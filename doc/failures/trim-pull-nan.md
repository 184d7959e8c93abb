# Operating point NaN with narrow power-down pulls

Seen: benches/trim.sp with 8 samples failed its operating point in 5 of 32 runs (slow_cold samples 5 and 6,
fast samples 2, 5 and 8). Gmin and source stepping and the transient fallback all failed, and every node
voltage was NaN.

Cause: the 14 power-down pulls on the nodes between the units and their cascodes were 0.15 um wide. With the
same draw and the same deck, the operating point of slow_cold sample 5 converged once these devices were
0.5 um wide, and also with the first cut's trim in their place.

Fix: the pulls are 0.5 um x 2 um. We keep sg13_lv devices at 0.5 um width or more in mismatch benches.
