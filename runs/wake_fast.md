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

## What was left after attempt 4

- ITRIM settles in about 2 us, set by the trim reference's gate in pavleak_trim.
- The sampling caps hold no defined charge in PD, so a falling-edge release starts with a wrong common
  mode on the virtual grounds. That needs a change in the drive or the sampling network.
- The replica's tail copy cannot see VCM from inside pavleak_bias. Its drain level follows VDDA or VT in
  part, which leaves a static common-mode error of a few mV that varies by corner, largest at slow.

## Attempt 5, 2026-12-24, commit c4852c6

Merged with the count, trim and drive work (both plates of Cs held at VCM in PD), then: the replica's input
device on VCM, a new port of pavleak_bias; the folding nodes held at VDDA in PD and the trim array cut off
them there; a start latch in the clock generator, so the phases begin at the first CLK rise after the CMFB
preset, always with a whole phase 1; the refresh caps held at their phase 2 levels through the preset; the
trim reference at 1.5 uA. The wake bench now reads the bias lines 20 ns before each strobe, at the end of
the phase before, instead of at the strobe, where the phase change kicks VCP by +4 mV at ff for some tens
of ns; the first decision after the start has no such kick. With this design the figures below are the
same whichever instant the bias lines are read at (runs build/sim/r14_wake_CORNER, read at the strobe,
and build/sim/r15_wake_CORNER, read before it).

Command: `signoff sim signoff/pavleak.toml wake --corner CORNER --out build/sim/r15_wake_CORNER -j 2`.

| Corner | Edge 0 | Edge 1 | Static common mode |
|---|---|---|---|
| tt | 2.52 | 2.02 | -3.3 mV |
| slow | 2.52 | 3.02 | -3.9 mV |
| slow_cold | 2.52 | 3.02 | +1.7 mV |
| fast | 1.51 | 2.01 | -2.7 mV |

The common mode is within 10 mV at every decision after the start at tt and slow, and the static error is
under 4 mV at every corner (6 to 11 mV before). ITRIM sets the time everywhere except at fast edge 1, where
the first decision comes at the start of the phases, 0.76 us after a preset that ended before VBCM had
settled (+13 mV), and at slow_cold, where the first decisions read +16 to +21 mV.

## Attempt 6, 2026-12-24, commit c3a19f0

The trim reference doubled to 1056 units at 3 uA, the units' current unchanged. Its gate lines carry a
third more gate and twice the current, so they settle 1.5 times faster.

Command: `signoff sim signoff/pavleak.toml wake --corner CORNER --out build/sim/r17_wake_CORNER -j 2`.

| Corner | Edge 0 | Edge 1 | Static common mode |
|---|---|---|---|
| tt | 1.52 | 2.02 | -2.1 mV |
| slow | 1.51 | 2.02 | -2.2 mV |
| slow_cold | 3.52 | 3.02 | +3.2 mV |
| fast | 1.51 | 2.01 | -2.1 mV |

Edge 0 meets the row at tt, slow and fast. On edge 1 the first decision comes 1.0 us after release, as the
phases start: ITRIM is 0.71 mV off at tt and 3.2 mV at slow against 0.33 mV, and at fast the common mode
is +15 mV (the preset ends at 0.24 us, with VBCM still 10 mV under its level). At slow_cold the common mode
reads +18 to +20 mV at the first decisions and comes down by a third a cycle.

## Attempt 7, 2026-12-24, commit 8059a9c

The output and CMC preset switches 8 um wide with 0.6 um NMOS, which conduct at mid supply at ss -40 C
(the 0.13 um switches left the outputs 17 mV off VCM under the preset there), and the preset's timer on a
1.1 Mohm poly resistor and 500 fF: 0.37 us at fast, 0.47 us at tt, 0.55 us at slow and 0.75 us at
slow_cold (the preset's end read from the r20 decks), where the weak PMOS ran from 0.24 us at fast, before
VBCM had settled, to 0.82 us at slow.

Command: `signoff sim signoff/pavleak.toml wake --corner CORNER --out build/sim/r20_wake_CORNER -j 2`.

| Corner | Edge 0 | Edge 1 | Static common mode |
|---|---|---|---|
| tt | 1.52 | 2.02 | -2.6 mV |
| slow | 1.51 | 2.02 | -1.0 mV |
| slow_cold | 2.52 | 2.02 | +0.2 mV |
| fast | 1.51 | 1.00 | -5.7 mV |

The fast corner meets the row on both edges, and tt and slow on a falling-edge release. What is left is
ITRIM alone: at the first decision of a rising-edge release (1.0 us) it is 0.70 mV off at tt, 3.0 mV at
slow and 8.9 mV at slow_cold, and 1.2 mV at slow_cold 1.5 us after a falling-edge release, against 0.33 mV.
The common mode is within 9 mV of VCM at every decision after the start at every corner.

## Analysis of what is left

- ITRIM on edge 1: the gate lines carry about 13 pF of unit gate (1057 array units of 0.5 x 10 um, set by
  the unit matching that trim_step needs) and the reference's own. In weak inversion their time constant
  is C nUt / I over all the devices on the line, and the array's current is fixed by the trim range, so a
  larger reference at the same density can at most make the lines three times faster than the array alone
  allows; attempt 6 took 1.5 of it. Settling within 0.33 mV 1.0 us after release at slow needs about ten
  times. A trim whose step does not rest on nA units (a trim pair beside the input pair, or a trim referred
  to gm) is the change that would meet it, and it touches trim_range and trim_step too.
- The preset's weak timer runs 0.24 us at fast to 0.82 us at slow. Timer currents from VBCM or VCN were
  tried and failed (failure note "Preset timers fed from the bias lines ended the preset too early").
