# The trim's PD cut-off switches slowed the integrator at ss -40 C

- Seen: ota_settle read 450.8 ns at slow_cold against 400 ns in the corner run of commit 8059a9c (380.5 ns
  before this session's changes). With the PMOS switches xop and xon of pavleak_trim shorted in a copy it
  read 388.8 ns; removing the OTA's folding-node holds instead left 450.3 ns.
- Cause: the switches sit between the trim array and the OTA's folding nodes, in the signal path; how they
  slow the settling at ss -40 C was not analysed. They were added because the folding nodes now rest at VDDA
  in PD, and the trim cascodes at zero gate voltage then drew 5.2 uA there.
- Fix: not made yet. The next step is to hold the nodes between the units and their cascodes high in PD, so
  the cascodes are off without a switch in the signal path. ota_settle is in signoff/pending.
