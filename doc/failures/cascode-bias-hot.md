# Gain fell to 44.5 dB at the edge of the swing when hot

- Seen: at ss, 1.08 V, 105 C in fast mode the incremental gain dropped to 44.5 dB near +-0.4 V,
  while it held 58 dB at the centre.
- Cause: the VCN and VCP diodes ran in strong inversion, so they left 0.27 V across the sinks and
  0.25 V across the folding sources when hot. The cascodes then had only about their saturation
  voltage (0.15 V) at the output extremes.
- Fix: both diodes moved towards moderate inversion (gm/ID 13 and 9.5). The bottom devices now get
  about 0.16 V hot and 0.11 V cold, which tracks their saturation voltage, and the edge gain at that
  corner is 60.5 dB.
