# Conversion runs stalled on the mirror gate

Seen: mean128 at tt, run at reltol = 1e-3 to save time, stopped with "Timestep too small, trouble with node
ibias" 4 to 66 us into the run, each time within 6 ns after a falling CLK edge. The same happened under gear at
steps of 5 and 10 ns, with reltol = 5e-4, with itl4 = 200, with tighter abstol and vntol, and under the
trapezoidal rule. A 1 Tohm shunt on every node under the trapezoidal rule got one run past the first stall and
stalled later. A dump of the bias nodes before the stall showed the trapezoidal rule ringing by a few uV on the
mirrors' common source node and on the buffered PD line.

Cause: not found. The common source node of the mirrors (RS) is a large capacitance behind a low-resistance
power-down switch, which makes the system stiff at the tolerance tried.

Fix: none in the circuit yet. Every bench keeps the project's gear at reltol = 1e-4, which ran through, at about
twice the CPU time.

Seen again (2026-12-25, A/Bs of the integration settings, runs/ci_time.md): with the rig's PMU as its output
law and no capacitor loop at the pin, looser settings still stopped with "Timestep too small, trouble with node
ibias": mean128 at fast with trtol 14 55.00047 us in and at tt with trtol 25 31.00047 us in, each 0.47 ns after
a falling CLK edge, and trim at slow sample 1 with trtol 14 3.04434 us in, 44 ns after a falling edge, while
the CMFB preset let go. A copy of that trim deck cut at 3.3 us stops in 23 s with trtol 14 and runs through
with trtol 7, with trtol 25, under the trapezoidal rule, and with trtol 14 and itl4 = 100. The cause is still
not found, and the benches keep gear at reltol 1e-4 with trtol 7.
