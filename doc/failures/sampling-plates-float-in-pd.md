# Sampling caps hold no defined charge in PD

- Seen: after a release on the falling clock edge the virtual grounds dropped from 0.55 V to 0.30 to
  0.39 V at the first phase 2, and their common mode recovered by half per cycle.
- Cause: both plates of Cs float in PD (E1R and E1S are low). At the operating point the right plates sit
  at 0.20 V and the left plates at 0.73 V, which is leakage balance, not a working charge. A falling-edge
  release starts with phase 2, which lays that charge on the virtual grounds.
- Fix: not in the bias or CMFB. The drive or the sampling network should hold the right plates at VCM and
  the left plates at an input in PD, or the clock generator should always start with phase 1. A bench-only
  clamp of the right plates to VCM during RST held the virtual grounds at 0.56 to 0.61 V instead.
- Later fix: pavleak_drive now holds E1R and E1G high in PD, so both plates of Cs sit at VCM there, and the
  clock generator starts with a whole phase 1 after the preset (failure note "The first phase 2 ran while the
  preset clamped the outputs").
