# Reset test: every output unknown after PD from time zero

- Seen: the first reset test reported all 17 outputs of the PD-reset sequencer unknown, and they stayed unknown after PD was released.
- Cause: PD and RST_N were given their values by declaration, so the reset net settled at time zero before Icarus had the flip-flops waiting on its edge. The asynchronous reset was never seen. A powered circuit sees the level, so the RTL was not at fault.
- Fix: the reset test now starts both controls unknown and sets them 1 ns later, as at power-up. The cosim rig was also run with PD high from time zero, and every output read 0 there.
