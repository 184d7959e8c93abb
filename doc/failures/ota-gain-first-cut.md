# OTA gain 50 dB in the first cut

- Seen: ota_dc gave 49.8 to 50.9 dB at tt in fast mode, against the 60 dB floor.
- Cause: the folding sources sat at 0.10 V source-drain, in triode, with gds close to gm, which
  spoilt the upper cascode. The NMOS sinks and cascodes of this kit have a low intrinsic gain
  (gm/gds near 25 to 35 at L 2 um), so the lower cascode alone could not make up for it.
- Fix: VCP lowered so the folding sources see about 0.15 V, the cascode branch cut to a fifth of
  the pair current (1 uA against 5 uA), the input pair lengthened to 2 um and the PMOS cascode to
  1 um. The gain now lies between 60.5 and 72.2 dB over the corners and both speeds.
