# Tail surge on release with the IBIAS pin at compliance

- Seen: once the IBIAS pin was left to rise to the PMU's supply in PD, the OTA tail and sinks came out of
  PD with their gates at 1.2 V. The tail pulled the folding nodes to VSS, and the virtual grounds and
  outputs moved by 100 to 250 mV before the preset could hold them.
- Cause: the pin has about 1.3 pF on it, and the reference diode needs about 100 ns to bring it down.
  Every mirror on the pin ran several times its current meanwhile, while CMC was still at VDDA.
- Fix: the OTA's tail and sink gates are held at VSS in PD and follow the pin through a 0.5/8 um device
  of about 100 kohm. The bias lines settle first, and the tail current rises behind them.
