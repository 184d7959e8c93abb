# Bias mirror outputs 20 % above their ratio

- Seen: with IBIAS at 1 uA, the OTA sinks carried 4.14 uA where 3.5 uA was meant, and the tail 8.4 uA
  for 7.5 uA.
- Cause: the reference and the mirror outputs had different finger widths (3.9 um against 4.9 and
  6.9 um), and the kit's narrow-width and DIBL effects moved the current density between them.
- Fix: every device on the NMOS mirror gate is now a whole number of one 0.5 uA finger at the same
  width and length, and the sizing tags give currents in those units, so the ratios are finger counts.
