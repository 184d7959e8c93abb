# wake_fast

Power-down release to the first valid decision in fast mode, at most 2 us on either clock edge. A decision
is valid when it and every later one have the preset off, the output common mode within 10 mV of VCM and
every bias line (IBIAS, ITRIM, VCN, VCP, VBCM) within 1 % of its current at the last decision.

Each run below is `signoff sim signoff/pavleak.toml wake --corner CORNER --out build/sim/NAME -j 2` in this
worktree. Figures are t_wake_us in us; "none" means no decision in the window was valid with every later one.

## First cut (before this branch)

| Corner | Edge 0 | Edge 1 |
|---|---|---|
| tt | 1.52 | none |
| fast | none | none |
| slow_cold | 2.52 | none |

The first cut's bench checked IBIAS and VBCM only.

## Attempt 1, 2026-12-24, commit 0e96736

Half-circuit replica for VBCM, IBIAS left to rise to the PMU's compliance in PD, OTA tail gates cut and
held low in PD, preset switches opened in order on a squared edge, and the bench checking every bias line.

| Corner | Edge 0 | Edge 1 |
|---|---|---|
| tt | none | 3.02 |

Edge 0 missed on the common mode (-15 mV at 1.5 us), edge 1 on ITRIM (-18.5 mV at 1.0 us).

## Attempt 2, 2026-12-24, commit 1eb7bda

A 900 fF kick cap on VBCM, 4 um CMC preset switch, sense caps 300 fF and refresh caps 150 fF.

| Corner | Edge 0 | Edge 1 |
|---|---|---|
| tt | 2.52 | 3.02 |
| slow | 2.52 | 3.02 |
| slow_cold | 3.52 | none |
| fast | 2.51 | none |

The common mode came within 10 mV by the second decision at tt. ITRIM set the time at tt, and the static
common mode (+6 to +8 mV at fast) followed the replica's VCP-referenced tail copy.

## Attempt 3, 2026-12-24, commits 20938e9 and 405b55f

Tail copy's drain from a two-diode stack, 200 fF on VCP against switching ripple.

| Corner | Edge 0 | Edge 1 |
|---|---|---|
| tt | 1.52 | 2.02 |
| slow | 2.52 | 3.02 |
| slow_cold | none | none |
| fast | 2.51 | 2.01 |

tt edge 0 met. At tt edge 1 and fast edge 0, ITRIM alone missed (0.75 and 0.39 mV against 0.33 mV). The
static common mode at slow_cold rose to +12 to +16 mV, since the diode stack runs high when cold. The
300 fF sense caps put ota_settle at 455 ns at the slow corner, over its 400 ns limit.

## Attempt 4, 2026-12-24, commit 3c06a66

Tail copy split between a VCP follower and a diode-stack follower, sense caps 150 fF, refresh caps 75 fF.
ota_settle reads 390 ns at the slow corner.

| Corner | Edge 0 | Edge 1 |
|---|---|---|
| tt | none | 2.02 |
| slow | none | none |
| slow_cold | 3.52 | 3.02 |
| fast | 2.51 | 2.01 |

At fast both edges miss on ITRIM alone (0.36 mV at 1.5 us on edge 0, -1.0 mV at 1.0 us on edge 1), with the
common mode within 10 mV. At tt edge 1 and slow_cold edge 0, ITRIM also sets the time. The common mode
still misses at tt edge 0 (-16.7 mV at 1.5 us, after the sampling caps' PD charge pulls the virtual
grounds low), at slow on both edges (-18.7 and -39 mV at the second decision, settling to -12 to -15 mV)
and at slow_cold edge 1 (14 mV at 1.0 us).

Commit 26c2741 raises the VCN feed to 0.66 uA for the OTA gain at slow. Rerun at tt, edge 0 gives none
(-16.9 mV at 1.5 us) and edge 1 gives 2.02 us, missing on ITRIM alone (-0.98 mV at 1.0 us).

## What is left

- ITRIM settles in about 2 us, set by the trim reference's gate in pavleak_trim.
- The sampling caps hold no defined charge in PD, so a falling-edge release starts with a wrong common
  mode on the virtual grounds. That needs a change in the drive or the sampling network.
- The replica's tail copy cannot see VCM from inside pavleak_bias. Its drain level follows VDDA or VT in
  part, which leaves a static common-mode error of a few mV that varies by corner, largest at slow.
