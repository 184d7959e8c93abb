# VBCM took 0.5 us to come down from VDDA

- Seen: at ss -40 C the folding nodes stayed at VSS for 0.3 us after release, since CMC, preset to VBCM,
  was still above its working level and the sources gave less than the tail took.
- Cause: VBCM rests at VDDA in PD and carries about 1 pF with CMC on it. The replica pulls it down with
  2 uA only.
- Fix: a 900 fF cap from VBCM to a node that PD holds at VDDA and releases to VSS. Charge sharing moves
  VBCM most of the way at once, and the replica's PMOS diode brings it back up from below, which is its
  fast direction. Resting VBCM at VSS instead was tried and rejected: every PMOS on it came out of PD fully
  on, and the surge moved the outputs and virtual grounds by up to 400 mV.
