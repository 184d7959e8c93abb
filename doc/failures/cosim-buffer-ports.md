# Cosim rig: buffered outputs stuck at 0.67 V

- Seen: every buffered output of seq_rig sat at about 0.67 V at tt while K read correctly.
- Cause: the sg13g2_buf_1 instances were written as A X VDD VSS. The kit's subcircuit has the output first (X A VDD VSS), so each dac bridge drove the buffer's output.
- Fix: instances reordered to the kit's port order. The SEL lines now switch rail to rail about 51 ns after the CLK edge at every corner.
