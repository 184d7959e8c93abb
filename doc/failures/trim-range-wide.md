# Trim steps of 57 uV at the slow corner

- Seen: trim_range gave 15.5 mV of range and 57 uV steps at ss, 105 C, against a 50 uV step limit,
  while slow_cold had 8.3 mV of range.
- Cause: the steered units sit at about 0.7 V drain-source while the trim diode sits at 0.1 V, and
  the NMOS output conductance of the kit made the array carry more than ITRIM. Range and step both
  scale with that current, and the hot corner has the lowest pair gm/ID.
- Fix: the diode has 640 units against 512 steered ones. The range is now 6.6 mV at slow_cold and
  the largest step 48.9 uV at the slow corner.
