# The trim's PD cut-off switches slowed the integrator at ss -40 C

- Seen: ota_settle read 450.8 ns at slow_cold against 400 ns in the corner run of commit 8059a9c (380.5 ns
  before the switches came in). With the PMOS switches xop and xon of pavleak_trim shorted in a copy it
  read 388.8 ns; removing the OTA's folding-node holds instead left 450.3 ns.
- Cause: while the OTA slews, the folding node on the falling side drops to about 0.24 V. A PMOS switch with
  its gate at VSS turns off there, so the array's side of the switch (SP or SN, with the cascode drains)
  was pulled on down to 0.07 V by the trim current. When the folding node came back above the PMOS
  threshold, the switch closed again and that node took its charge from the folding node at once: an
  error of 18 mV at 380 ns after the phase began, where the shorted switch left 0.6 mV (waveforms of
  ota_step at slow_cold, both variants, read at the folding nodes, SP and SN).
- Fix: each switch is a transmission gate. A 0.5 um NMOS with its gate on PDB keeps SP and SN on the folding
  nodes when they fall, and the PMOS, now 1 um, carries them near VDDA. ota_step at slow_cold: 383.9 ns
  (`signoff sim signoff/pavleak.toml ota_step --corner slow_cold`); ipd at fast 105 C: 480.7 nA, 9.5 nA less
  than with the 2 um PMOS alone.
