# Count bench operating point at ss -40 C

Seen: the count bench's leak transient stopped at slow_cold with "Transient op failed, timestep too small"
before its first time point. The bench starts out of power-down, with Ci preset by .ic, so its operating point
has every branch on and both latches of the comparator free. The other whole-modulator benches start in
power-down and converge at every corner with the rig's 1 Tohm shunt.

Tried: gmin and source stepping with 100 steps and itl1 = 500, .nodeset in place of .ic, a nodeset on the SR
latch, and no .ic on the virtual grounds all failed at slow_cold. A 1 Gohm shunt let the leak transients
converge at every corner, but then the operating point of the phase II run, which adds the sequencer through
d_cosim, failed at every corner, so the shunt was taken out again.

Cause: not found. Fix: none yet; kcount stays in signoff/pending for slow_cold.
