# Loop benches found no operating point with the drawn OTA at fast

- Seen: with the extracted OTA, ota_loop and cm_loop stopped at fast in both modes ("output common mode
  not solved"). Every Newton method failed, and the transient fallback left the outputs at VDDA and CMC
  at 0.43 V. The schematic OTA converged, at CMC = 0.9985 V.
- Cause: the bench servo that sets CMC was bounded at 0.4 to 1.0 V by a tanh. At ff 1.32 V -40 C the
  folding sources need CMC at or just above 1.0 V to bring the outputs to VCM, and the drawn OTA needs
  slightly more than the schematic, so no operating point existed within the bound.
- Fix: the bound is 0.2 to 1.2 V (commit 75d4bfa). `signoff sim signoff/pavleak.toml ota_loop cm_loop
  --corner fast` on that commit gave ota_pm 76.6 deg and cm_pm 83.3 deg on the extracted OTA and CMFB.
