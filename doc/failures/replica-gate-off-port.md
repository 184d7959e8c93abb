# Replica input device on a net that is not a port

- Seen: after the half-circuit replica went in, VBCM sat 22 mV above the CMC level that the OTA needed,
  and the tail copy's drain read 38 mV against 0.35 V on the OTA tail.
- Cause: the replica's input device had its gate on VCM, which is not a port of pavleak_bias. ngspice made
  it a local node held only by the shunt, so the gate floated low.
- Fix: the tail copy's drain is now set by a follower whose gate comes from a two-diode stack inside the
  bias. We now list each cell's nets against its port list before simulating.
