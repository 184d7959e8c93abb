# The common-mode bisections of ota_loop and cm_loop stopped at ss -40 C

- Seen: in the corner run of commit 8059a9c, ota_loop gave no phase margin at slow_cold in slow mode: 17 of
  its 24 operating points fell back to ngspice's transient operating point, several of those stopped with a
  timestep too small at ibias, and the bisection ended 20 mV or more off VCM. A 1 Tohm shunt on every node
  mended the first point and then failed both speeds at others.
- Cause: the bench bisected CMC with one cold operating point at each step. At slow_cold in fast mode the
  outputs sat at 0.64 V with CMC at 0.6125 V and on the rails at 0.475 and 0.75 V, so most steps put the
  outputs on a rail, and there the solve found no start.
- Fix: a DC servo in the bench sets CMC from the output common mode (CMC = 0.7 V + 100 (Vocm - VCM)) through
  1 Gohm into 1 F, so one operating point holds the output common mode at VCM and the AC runs see CMC fixed.
  At tt the margin is as before (80.93 deg in fast mode); at slow_cold it reads 84.6 and 85.3 deg, with no
  fallback in either log (`signoff sim signoff/pavleak.toml ota_loop --corner slow_cold`, and `--corner tt`).
- The same bisection in cm_loop then failed at slow_cold in fast mode in the corner run of commit e414847
  (24 fallbacks, no value), after the trim's output switches became transmission gates. cm_loop takes the
  same servo, through 1 Gohm into 1 F ahead of its 10 Mohm to CMC: 86.0 and 86.5 deg at slow_cold, 85.6 and
  84.6 deg at tt, with no fallback (`signoff sim signoff/pavleak.toml cm_loop --corner slow_cold`, `--corner tt`).
