# The first phase 2 ran while the preset clamped the outputs

- Seen: after a release on a falling clock edge, the first phase 2 began at once. At tt the preset ended
  0.43 us into it, and the outputs had 70 ns to take the whole DAC step. At the slow corner the preset
  outlasted the first phase 2 of a rising-edge release too, and the common mode was -26 mV at the first
  valid decision and -10 mV four cycles later.
- Cause: the clock generator opened whichever phase CLK gave as soon as PD fell, and the CMFB preset, which
  clamps both outputs to VCM, ends by its own timer about 0.4 us later. Charge moved onto clamped outputs
  saturates the OTA and leaves the CMFB's sense caps with the wrong charge.
- Fix: a start latch in pavleak_clkgen. The CMFB's preset (PREO) is a new port, HOLD, of the clock generator;
  the phases start at the first CLK rise that follows a CLK-low interval with PD and HOLD low, and always with
  a whole phase 1. The first decision now comes one period after a rising-edge release and half a period
  after a falling-edge one, when the preset has ended within it.
