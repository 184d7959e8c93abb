# Whole-modulator runs stopped at the rig's PMU mirror gate

- Seen: three runs of the corner run of commit 8059a9c stopped with a timestep too small at pmuref, 0.5 to
  0.8 us after release: trim at slow_cold sample 3 and at slow sample 8, and the trim search inside kcount
  at fast.
- Cause: the rig's PMU source is a PMOS mirror whose gate node held only the two gates. When the IP's
  IBIAS pin leaves the mirror output's compliance at release, the output's drain step couples onto that
  gate, and the solver could not follow the node.
- Fix: a 1 pF gate filter from pmuref to the PMU supply, as a PMU's bias line has. Both trim runs then ran
  through their five windows (the same decks with only that line added, outside signoff).
- Seen again: the same stop at pmuref in two of the 32 trim runs of a corner run, on a tree whose layout
  work did not land (its commits were lost with the machine, so no hash is given), after the PMOS tail
  switched on with the pin node a bare 1 pF.
- Fix: a 200 ohm pad and ESD resistance between the mirror output and the pin, with 1.5 pF of pin, pad
  and route on the IP side (commit 98da5c5). Both stopped decks ran through on that tree. The CI run
  named in the README is the first on the landed tree.
- Seen again: kcount at slow on commit c9d8182 (extracted bias in pavleak.toml) stopped in its first leak
  run with a timestep too small at pmuref, 0.55 us after PD fell; ngspice then printed only the failed
  measures of the cut-short run.
- Fix: the output's gate sits behind 1 kohm of gate line from the filter node (rpmug). A copy of the
  stopped deck ran through with it, while the same copy without it stopped at the same time; wake at tt
  gave 1.5155 and 2.0155 us with and without it. A 100 kohm, 1 pF filter on the output's gate alone also
  ran through, but held the PMU's current back at release and moved wake at tt edge 0 to 2.5155 us: it
  changed the rig's PMU and not only the solver's path, so it was not kept.
- Seen again with the 1 kohm: trim at slow_cold sample 4 stopped 10.7 us in (commit bf9eb51's tree), and
  mean128 at VDDA 1.32, VDDD 1.08 V stopped 107.0 us in, both at pmuref.
- Fix: the PMU buffers its gate line, so the diode's node carries only the diode, its reference and the
  1 pF (epmug, a unity-gain source in place of the 1 kohm). The stopped trim deck, copied with that change
  alone, ran through (residual 1.47 uV at code 303), and wake at tt gave 1.5155 and 2.0155 us as before.
- Seen again with the buffer, in the CI run of 008b0c7: kcount's leak run at slow stopped 0.55 us after
  release and trim at tt sample 8 11.0 us in, both with a timestep too small at pmuout, the mirror's output,
  where only the output device's drain sat.
- Tried: 1 pF of PMU output pad and route on pmuout. Copies of both stopped decks ran through with it (the
  trim residual 1.98 uV at code 246), but wake at tt moved from 1.5155 and 2.0155 us to 2.5155 and 3.0155 us:
  in PD the pin rises to the PMU's compliance, and at release the pin's capacitance can only be discharged by
  the difference between the IP's draw and the PMU's 1 uA, about 1 us a picofarad a volt at 1 uA (not probed
  in the waveform). Not kept, and the stop at pmuout is not mended yet; what
  the PMU's pin capacitance does to the wake time belongs in the datasheet's PMU requirements.
- Probed (wake at tt, edge 0, copies of the run deck with the pin's waveforms written out): in PD the pin
  stands at the PMU's 1.2 V. At release the IP's mirror diode discharges it to 0.36 V within 50 ns and then
  approaches its final 0.2509 V with a time constant of the net's capacitance over the diode's gm (gm/ID 22
  at 1 uA). That tail is 0.12 us with the rig's 1.5 pF and 0.16 us with 1 pF more, which puts the mirror gate
  1.1 and 4.2 mV above its final level 0.5 us after release, against a window of 0.45 mV. The bias line
  itself is inside its window by the decision at 1.5 us in both cases. What moved is the common mode: the
  CMFB preset ends while the bias currents are still high by several percent, and the switched-capacitor loop
  then takes the error out a refresh at a time, 13.8, 8.8, 6.4 and 3.3 mV at the decisions from 1.5 us on
  with the extra 1 pF against 5.1, 2.4, 2.3 and 0.9 mV without it. 13.8 mV is over the 10 mV of a valid
  decision, which costs the cycle.
- Fix: the pin's 1.5 pF is split, 0.5 pF on the PMU's output and 1 pF on the IP's side, and the buffered
  gate line drives the output device through 10 kohm with 100 fF of line. The 200 ohm of pad and ESD
  resistance first stayed between the two capacitors, and mean128 at tt under the trapezoidal rule (an
  A/B of the integration method) then stopped at pmuout 11.0 us into the run: the resistor and the 0.5 pF
  made a 0.1 ns mode, which the trapezoidal rule does not damp. A copy of that deck without the resistor ran
  past the stop, so the resistor is left out; at 1 uA it drops 0.2 mV. No PMU node then holds only a drain or only gates, and the total that the wake depends on is
  unchanged. The stopped trim deck (tt sample 8, 11.0 us into the run with the old rig, reproduced once more
  from a copy of the run deck) ran through with the new lines (residual 1.79 uV at code 246), and wake at tt
  gave 1.5155 and 2.0155 us as before. The PMU's requirements (compliance, net capacitance and its response
  at release) are in the datasheet.
- Seen again with the split pin and no resistor, in an A/B of the integration settings (gear, reltol 1e-4,
  trtol 14): mean128 at tt (+0.5 FS) stopped 26.0 us into the run with a timestep too small at pmuout, and
  after the mirror was replaced by a behavioural output (below) trim at tt sample 2 stopped 7.0 us in at
  pmuout all the same. So the devices were not the cause.
- Cause: the ammeter vpin, an ideal 0 V source, joined two nets that each carried capacitance to a fixed
  level: the PMU's output (the mirror's drain junctions and overlap to its supply, later the 0.5 pF) and the
  pin (1 to 1.5 pF to ground). A loop of capacitors and an ideal voltage source leaves the split of charge
  between them to the source, and the integration method struggles with it. Every stop of this note sat on a
  node of that loop or on the mirror's gate, which the drain steps coupled into.
- Fix: the PMU is modelled by its output law, 1 uA times tanh of its headroom over 0.1 V (compliance to its
  supply, current at once on the reference), and the ammeter moved to the supply side of that output, where
  no capacitance sits. Pin, pad and PMU output capacitance (1.5 pF) are one net. The figures of that rig are
  in the CI run named in the README.
- Since 2026-12-27 pmuref is a 1 V voltage source that scales the rig's output law, so the node no longer
  floats behind a weak element (the failure note on the gear stall at the mirror gate). The split-supply
  conversion run of the crossings, which stopped at pmuref, has not been run again on it.
