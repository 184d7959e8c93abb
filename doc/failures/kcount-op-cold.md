# Count bench operating point at ss -40 C

- Seen: the count bench's leak transient stopped at slow_cold with "Transient op failed, timestep too small" before its first time point.
- Cause: the bench started with PD low and CLK low, with Ci preset by .ic on OUTP, OUTN and the virtual grounds. In that state CMC has no DC path, so only leakage defines it, and cold the operating point has nothing to converge on. A 1 Gohm shunt, gmin and source stepping, and .nodeset in place of .ic all failed.
- Fix: every deck of the bench now starts in power-down with the rig's pdinit = 1 and is released on a rising clock edge, as the other whole-modulator benches are. Ci is charged on transistors through the straight input with the references at VCM, and the state is read at the strobes. No deck presets Ci. The operating point converges at every corner with gmin stepping.
