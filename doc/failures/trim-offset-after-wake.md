# Integrator drift keeps moving for five cycles after release

Seen: on the clocked integrator at tt, with the feedback zeroed and the trim at code 256, the state's drift
per cycle changed by 35 to 125 uV between the second and the seventh cycle after power-down release, and by
only a few uV a cycle after that. One sample went from +50 to -75 uV a cycle.

Cause: the common mode, the bias lines and the trim current are still settling in those cycles, and the
offset follows them.

Fix: benches/trim.sp takes its first drift from the states five to eight cycles after release, and every
later code after that. The count bench's own trim search inherits this timing.
