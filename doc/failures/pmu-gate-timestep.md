# Whole-modulator runs stopped at the rig's PMU mirror gate

- Seen: three runs of the corner run of commit 8059a9c stopped with a timestep too small at pmuref, 0.5 to
  0.8 us after release: trim at slow_cold sample 3 and at slow sample 8, and the trim search inside kcount
  at fast.
- Cause: the rig's PMU source is a PMOS mirror whose gate node held only the two gates. When the IP's
  IBIAS pin leaves the mirror output's compliance at release, the output's drain step couples onto that
  gate, and the solver could not follow the node.
- Fix: a 1 pF gate filter from pmuref to the PMU supply, as a PMU's bias line has. Both trim runs then ran
  through their five windows (the same decks with only that line added, outside signoff).
