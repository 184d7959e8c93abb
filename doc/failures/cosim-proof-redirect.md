# Cosim check deck: K readout failed to parse

- Seen: ngspice stopped with "ambiguous output redirect" on the line that sums the K bits.
- Cause: in a .control block, ">" is taken as output redirection.
- Fix: the comparison is written with "gt".
