# Preset timers fed from the bias lines ended the preset too early

- Seen: with the preset timer's current copied from the folding sources on VBCM, and again with a copy of
  the VCN diode's current emptying a timer node held at VDDA in PD, the output common mode sat +170 to
  +670 mV off at the first decisions at every corner.
- Cause: the 900 fF kick takes VBCM below its working level at release, so every PMOS on VBCM draws several
  times its working current for the first 0.1 us, and VCN, fed by such a PMOS, overshoots to 0.7 V. Either
  copy emptied or filled the timer node within 0.1 us, and the preset ended before VBCM had settled.
- Fix: the fixed weak timer stays, 0.24 us at fast to 0.82 us at slow. A timer from the bias would need a
  current limit that holds over the corners, or a source that the kick does not reach.
