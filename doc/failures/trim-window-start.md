# The trim search's windows started millivolts from zero after a carry

Seen: the trim search was changed to take each window's state back near zero first (one transfer of input
through the straight mux, the return cycle), so that the leak term -(1 - p) y no longer biases the drift.
With the code changed in that same return cycle, windows after a change across a carry started far from zero:
1.42 mV at tt sample 1 after 256 to 255, and 2.49 mV at tt sample 2 after 256 to 231 (`signoff sim
signoff/pavleak.toml trim --corner tt --samples 2`, on the rig of the working tree before the PMU was
modelled by its output law). The step of offset between those codes was 64 and 1,237 uV, so the rest came
from the trim's transient at the change. A ratio fitted from the first change (2.50) hid it there and missed
it in the next windows.

Cause: the return input is set from the state before the change, and the state then takes the trim's
transient in the same cycle.

Fix: the code changes in a cycle of its own with the input grounded (the settle cycle), the state is read at
its end, and the return cycle then takes that state back, less the new code's predicted offset. On the same
tree the windows after a change then started within 0.36 mV of zero (window 1, where the prediction is
coarsest) and within 0.1 mV in windows 2 to 4 at both samples. From window 2 on, the predicted offset takes
the step seen between windows 0 and 1, since after a far start (window 0 forced to code 60 at slow) the
nominal step left window 2 3.6 and 4.2 mV from zero. To pay for the settle cycles, each window after the
first is one transfer long: at tt samples 1 and 2 the final codes then read -0.6239 and 2.6001 uV against
-0.6329 and 2.6134 uV with two transfers, so the run is 21.5 us, one cycle shorter than before.
