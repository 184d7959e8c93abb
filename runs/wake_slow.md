# wake_slow

Power-down release to the first valid decision in slow mode (tclk 8 us), at most 20 us on either edge, a
stretch row. Validity is the same as in wake_fast.

## Attempt 1, 2026-12-24, commit 26c2741

`signoff sim signoff/pavleak.toml wake_slow --corner tt --out build/sim/g_wake_slow_tt -j 1`

| Corner | Edge 0 | Edge 1 |
|---|---|---|
| tt | 20.02 | 24.02 |

The bias lines are within 1 % by the second decision on both edges. The common mode sets the time: 33,
17.5, 8.1 and 0.9 mV at the decisions after a falling-edge release, 22, 12.5, 6.0 and 0.3 mV after a
rising one. The preset ends about 0.4 us after release in both modes, while the slow-mode bias runs at a
fifth of the current, so the sense caps store VBCM before it has settled and the refresh then removes
the error by about half a cycle at a time. The other corners were not run by the deadline.

## Next step

Charge the preset timer from a PMOS on VBCM instead of the fixed weak PMOS, so that it starts once VBCM
has come down and runs five times longer in slow mode.
