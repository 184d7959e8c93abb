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

Seen again (2026-12-26, after the trim's power-down pulls were removed): trim at slow sample 1 stopped 3.0466 us
in, "trouble with node ibias", as the CMFB preset let go, as in the CI run of ae6c7d1. A copy cut at 3.3 us
stops the same way in 27 s and runs through at trtol 5 and at reltol 5e-5. The trim bench now sets trtol 5, and
the count bench's rerun of the trim deck adds reltol 5e-5 to that.

Seen again (CI run of a951865, 2026-12-26): with trtol 5 the trim bench's fast sample 7 stopped 9.481 us in,
"trouble with node ibias", where it had run through at trtol 7 (19.77 uV). Copies of that deck ran through at
reltol 5e-5 (19.78 uV) and at reltol 5e-5 with trtol 5 (19.73 uV). So trtol 5 moved the stop to another run; no
one setting is known to run every sample through. The trim bench has no rerun of a stopped run yet.

Seen again (CI run of a951865): the count bench's trim deck at slow_cold, now at the trim deck's trtol 5, stopped
15.4845 us in, and its rerun, which added reltol 5e-5 after the header, stopped 15.485 us in, since the deck's own
trtol 5 still held. A copy of that rerun at trtol 7 ran through, with a residual of 5.37 uV as before the pulls
were removed. The count bench's rerun now puts reltol 5e-5 and trtol 7 after every card of the deck, so that no
option of the deck outlasts it (ngspice keeps an option's last value).

Fix at the bench (2026-12-27): the trim bench runs as a command bench, benches/deck_bench.py, which runs
benches/trim.sp with signoff's header and netlist and, where a run stops with a timestep too small, runs it once
more with the count bench's tighter card (reltol 5e-5, trtol 7) as its last. The deck's own trtol 5 is gone, so
every trim run is at the project's settings first. `signoff sim signoff/pavleak.toml trim --corner slow --samples 2`
on the working tree: sample 1 stopped 3.0466 us in as before and its rerun ran through (20.33 uV at code 249);
sample 2 ran through at once (30.91 uV at code 273, against 30.94 uV at trtol 5 in the CI run of a951865). At tt
samples 1 and 2 gave 10.17 and 3.33 uV (10.08 and 3.30 uV at trtol 5).

Tried on 2026-12-27, to run the whole-modulator benches at looser settings behind that rerun (copies of the CI
run decks of a951865, cut to 10 cycles or run whole; runs/ci_time.md, A/Bs of 2026-12-27):
- reltol 1e-3 stopped mean128 at tt 26.5 us in and at slow 18.0 us in, each "trouble with node ibias"; with KLU
  in place of Sparse 1.3 as well, at tt 14.0 us and at fast 15.0 us in. So a conversion run at that tolerance
  stops more often than not, and a rerun from the start costs more than the tolerance saves.
- KLU at the project's settings stopped the trim deck of slow sample 1 at the same 3.0466 us as Sparse 1.3, so
  the stop is not the linear solver's.
- chgtol 1e-12 (at reltol 1e-4 or 1e-3), and chgtol 1e-13 with reltol 1e-3, ran the 10 cycles in 62 to 72 s
  against 242 s, but the integrator's state stood near zero where the base run read 0.25 V of differential
  state: the run had lost the clocked behaviour, with no stop to tell. Such settings are not used.
- itl4 of 3, 5 or 20 left every count of the base run as it was.
So every whole-modulator bench stays at gear, reltol 1e-4 and trtol 7; only the trim bench and the count bench
run a stopped run again.

Cause, as far as found (2026-12-27, on the reduced netlists of commit 4811f97): the rig's PMU reference.
The output law scales with v(pmuref), and pmuref was a 1 uA source into 1 Mohm, a node that only 1 uS held.
Four stops were reproduced at reltol 1e-4, each "trouble with node ibias" and each failing at every step
down to 1.25e-19 s: the 10-cycle copy of the conversion deck (tt, 0 FS) with a 100 ns step limit, 2.9587 us
in, and with trtol 100, 5.0067 us in, and again without the rig's shunt, 2.878 us in; and the trim deck of
slow sample 1 at trtol 14, 3.0426 us in, as the CMFB preset let go. With rpmuref 1 ppm higher the first
of them ran through and the trtol 100 stop stayed at 5.0067 us, so that one at least is no chance of the
trajectory. With pmuref a 1 V voltage source and the law unchanged, all four ran through. The same law split
into a linear VCCS and a B-source correction that is zero while converting mended the three conversion
stops and not the trim deck's. An ideal 1 uA source in place of the law ran through the trim deck and the
first two conversion stops (not tried on the third), but leaves the pin without compliance in PD. How the
weak node stops the iteration was not traced inside ngspice.

Fix: vpmuref is a voltage source (benches/rig.inc), and the wake bench steps it by 1 %. Not mended: the
other stops of looser settings. At reltol 2e-4 with trtol 25 the conversion copy still stopped at tt (3.505 us
in) and slow_cold (11.53 us in), and at trtol 50 the trim deck of slow sample 1 stopped 10.007 us in. At
trtol 25 with reltol 1e-4 the 10-cycle copies ran through at all four corners, but both whole conversion runs
tried stopped, at tt 0 FS 57.006 us in and at fast +0.5 FS 7.004 us in, each naming IBIAS. So the benches keep
trtol 7 at reltol 1e-4 (runs/ci_time.md, The voltage reference and trtol 25), and the conversion bench now runs
through benches/deck_bench.py as the trim bench does, so that a stopped run is run once more at reltol 5e-5.
