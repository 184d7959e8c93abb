# Count bench: the integrator applies 0.91 of each step

- Seen: once the count bench charged Ci on transistors, tt gave K = 47 on transistors against 43 for the model from the same charged state.
- Cause: the states at the tracking strobes show that each reference step moves the state by 0.910 of its nominal size at tt, against the Cs/Ci = 1 that the model assumed. The loss is the same for 2 mV and 0.1 mV steps and smaller cold, so we take it for incomplete settling of the charge transfer in phi2 rather than a capacitor ratio. Every discharge step of phase II is short by the same fraction, which adds about one count in eleven.
- Fix: the bench fits the gain from its own tracking steps and gives it to the model as GAIN, with the fitted offset divided by it. In the leakage test itself phase I and phase II scale alike, so the count does not depend on this gain.
