# cm_loop: no operating point in phi1 at fast, slow mode, after the trim's pulls were removed

- Seen: in the CI run of a951865, the first with the trim's power-down pulls removed, cm_loop at fast with speed
  0 stopped with "cm_loop: output common mode not solved in phi1". Its phi2 operating point and loop gain had
  been solved (unity gain at 2.64 MHz). The phi1 operating point put the output common mode more than 20 mV off
  VCM. cm_pm was met at every corner and speed in the CI runs before.
- Cause: the bench's operating points are hard for ngspice. In that run's log every operating point failed
  dynamic and true gmin stepping and converged by source stepping, and at fast in slow mode the phi1 point
  failed source stepping too and fell to ngspice's transient op. That op ramps the supplies with the servo's
  1 F capacitor in place, so the servo's level stayed where the ramp left it and the output common mode stood
  off VCM. The only change before that run was the trim's 14 fewer devices; why they took that point past
  what source stepping solves was not analysed. On a copy of the CI run deck, srcsteps 50 and itl1 400
  fell to the transient op again. gminsteps 50 converged there (80.73 deg in phi1), but it puts ngspice on its
  older gmin stepping, which at slow_cold failed with source stepping and the transient op both.
- Fix: the bench starts the operating points from the outputs at VCM (`.nodeset v(outp)=0.55 v(outn)=0.55`).
  `signoff sim signoff/pavleak.toml cm_loop` on the working tree of 2026-12-27: every corner and speed converged
  without the transient op, fast in slow mode read 80.73 deg (phi1) and 84.33 deg (phi2), unity gain at 5.98
  and 2.64 MHz, and the seven others repeated the CI run of a951865 within 1e-5 deg; the least is 73.93 deg
  at slow in fast mode.

## Seen again: slow_cold in fast mode, on the reduced extraction

- Seen: in the CI run of 4811f97, the first to simulate the bias, OTA, CMFB and SC network from their reduced
  extractions (doc/layout.md), cm_loop at slow_cold in fast mode solved no phi2 operating point: dynamic and
  true gmin stepping, source stepping and the transient op all failed, so cm_pm had no figure there. The phi1
  point and the seven other corners and speeds converged.
- Cause: the bench's static enables leave some of the SC network's plates with every switch open, so those
  nodes have no DC path and the solver's start rests on gmin alone; sc_ron had the same trouble (FC8). Why
  the reduced netlists moved this one point past what the steppings solve was not analysed.
- Fix: a 1 Tohm shunt on every node of the bench (`.option rshunt=1e12`, 0.55 pA from a node at VCM). A copy
  of the CI run deck of that point converged with it in 28 s, at 76.46 deg (phi1) and 85.37 deg (phi2), and at
  100 Gohm within 0.01 deg of that.
