# CMFB preset latch settled halfway in op

- Seen: ota_loop read a loop gain of 4 dB at 1 kHz instead of about 60 dB.
- Cause: the first preset was held by two SR latches on P1 and P2 (ended once both phases had run).
  In a static phase a latch holds either state, and op found the metastable point, so PRE stayed
  half on and the preset switches loaded the OTA outputs with a few kohm. A nodeset did not hold
  through DC sweeps.
- Fix: the preset now ends a fixed time after PD release. A weak PMOS (0.15/32 um) charges a 100 fF
  MIM cap, and PRE is its inverted level. It ends 0.24 to 0.79 us after release over the corners,
  and every static state has exactly one DC solution.
