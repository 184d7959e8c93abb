# Logic bench: one phase II cycle too many in every run

- Seen: the first run of the sequencer testbench flagged K + 2 phase II cycles and a SEL_IN of 00 in the last one, for every run.
- Cause: the testbench read DONE in the same time step as the falling edge that sets it, before the nonblocking update, so it stayed in its loop one more cycle.
- Fix: the testbench samples 1 ns after each falling edge. The sequencer was unchanged.
