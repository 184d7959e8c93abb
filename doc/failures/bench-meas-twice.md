# Benches: netlist .meas lines evaluated twice

- Seen: in clk_gap the gap figures printed as 'failed' although the TRIG and TARG measures had values, and the run log held two blocks of measurements.
- Cause: with a .control block that runs the transient, ngspice in batch mode evaluates the netlist's .meas lines again at the end, and a param measure that refers to other measures fails on that second pass. A deck that also keeps a .tran line runs the whole transient twice.
- Fix: every bench runs its analysis from .control only and measures there with meas, let and echo, with no .tran or .meas lines in the netlist.
