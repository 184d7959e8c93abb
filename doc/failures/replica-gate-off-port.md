# Replica input device on a net that is not a port

- Seen: after the half-circuit replica went in, VBCM sat 22 mV above the CMC level that the OTA needed,
  and the tail copy's drain read 38 mV against 0.35 V on the OTA tail.
- Cause: the replica's input device had its gate on VCM, which is not a port of pavleak_bias. ngspice made
  it a local node held only by the shunt, so the gate floated low.
- Fix: the tail copy's drain is now set by a follower whose gate comes from a two-diode stack inside the
  bias. We now list each cell's nets against its port list before simulating.
- Later fix: VCM is now a port of pavleak_bias, and the input copy (xri) takes its gate from it, so the tail
  copy's drain sits a gate-source voltage below VCM as the OTA's tail does. The diode stack and the two
  followers are gone. The static common-mode error in the wake bench fell from 6 to 11 mV to 1.5 to 5.2 mV
  over the four corners.
