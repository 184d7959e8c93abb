# Conversion runs stalled on the mirror gate

Seen: mean128 at tt, run at reltol = 1e-3 to save time, stopped with "Timestep too small, trouble with node
ibias" 4 to 66 us into the run, each time within 6 ns after a falling CLK edge. The same happened under gear at
steps of 5 and 10 ns, with reltol = 5e-4, with itl4 = 200, with tighter abstol and vntol, and under the
trapezoidal rule. A 1 Tohm shunt on every node under the trapezoidal rule got one run past the first stall and
stalled later. A dump of the bias nodes before the stall showed the trapezoidal rule ringing by a few uV on the
mirrors' common source node and on the buffered PD line.

Cause: first put down to the mirrors' common source node (RS), a large capacitance behind a low-resistance
power-down switch; the runs of 2026-12-26 below tie some stops to the clock generator's unloaded local nets, and
one to no switching event at all.

Fix: every bench keeps the project's gear at reltol = 1e-4, which ran through, at about twice the CPU time.

Seen again (2026-12-25, A/Bs of the integration settings, runs/ci_time.md): with the rig's PMU as its output
law and no capacitor loop at the pin, looser settings still stopped with "Timestep too small, trouble with node
ibias": mean128 at fast with trtol 14 55.00047 us in and at tt with trtol 25 31.00047 us in, each 0.47 ns after
a falling CLK edge, and trim at slow sample 1 with trtol 14 3.04434 us in, 44 ns after a falling edge, while
the CMFB preset let go. A copy of that trim deck cut at 3.3 us stops in 23 s with trtol 14 and runs through
with trtol 7, with trtol 25, under the trapezoidal rule, and with trtol 14 and itl4 = 100, and the benches keep
gear at reltol 1e-4 with trtol 7.

Seen at the project's settings (CI run of ae6c7d1, 2026-12-26): trim at slow sample 1 stopped 3.04267 us in,
"trouble with node ibias", while the CMFB preset let go, and the count bench's count deck at slow_cold stopped
71.0063 us in, 6.3 ns after a falling CLK edge. Copies of the trim deck cut at 3.3 us, run at reltol 1e-4 to
5e-4 with trtol 7 to 25, stopped in about one run of four with the trim before and after its decode header alike.
The trim deck's stop fell as the clock generator's start latch let go, and the count deck's 6.3 ns after an
edge, where the clock generator's gate stacks switch. Those stacks' local nets (A, AB, the NAND and NOR stacks'
inner nodes, the strobe's nets) carried device charge only. ngspice named the IBIAS net each time, and did not
name a linear dummy node put ahead of it in the deck.

Fix: each of those 23 nets carries a 2 fF estimate of its route, as the clock generator's phase and strobe
lines already did. The same 40-run stress sets stopped 0 of 80 times with the loads against 18 of 80 without,
and the stopped count deck ran through (count 72). The non-overlap gap rose by at most 0.3 ns (8.85 ns at
slow_cold against a 10 ns bound). Copies of the fast conversion deck cut at 25 us still stopped in 4 of 12
looser settings, so the benches keep gear at reltol 1e-4 with trtol 7.

Seen again (CI run of 9560221, 2026-12-26): the count bench's trim deck at slow_cold stopped 15.4841 us in,
"trouble with node ibias", 4 ns after one of the deck's own stops and 16 ns before a CLK rise. A copy of that deck
stops at the same time point, and a dump of its last 10 ns shows nothing moving: every phase, the strobe, the
comparator, the bias lines, HOLD and the decode's supply stand still, the last steps were 0.45 to 1.8 ns long,
and the next step failed down to 1.25e-20 s. The same copy ran through at reltol 8e-5, at reltol 5e-5 and at
trtol 5, with offsets within 0.01 uV of each other. The count bench (benches/kcount.py) now runs a deck that
stops with a timestep too small once more at reltol 5e-5 and prints when the first run stopped; the benches run
by signoff itself have no such rerun, and a stop there still fails the check.
