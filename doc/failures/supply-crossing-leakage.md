# Power-down current at split supplies

- Seen: `signoff sim crossings/crossings.toml ipd` at ff 105 C with VDDA and VDDD apart gave 1108.7 nA
  (VDDA 1.08, VDDD 1.32 V) and 3355.9 nA (VDDA 1.32, VDDD 1.08 V) on commit 915406c, against 500 nA; with
  the supplies equal the CI corner gives about 480 nA.
- Cause: logic levels crossed between the two domains in power-down without a level shift. PD and PDB
  from the VDDD domain drove PMOS gates on VDDA (the trim's output switches, the CMFB's timer switch, the
  inverter that makes the bias's SPEEDB), so with VDDA above VDDD those PMOS stood at a gate-source
  voltage of up to -0.24 V and conducted; the comparator's output inverters on VDDD took their inputs
  from nodes that PD leaves at VDDA, and with VDDD above VDDA their PMOS conducted. The split was found by
  a copy of the ipd deck with each block on its own supply source (outside signoff): the bias drew
  1017 nA from VDDA through the SPEEDB inverter, and the comparator 696 nA from VDDD.
- Fix: the trim and the CMFB make their own PD on VDDA from an inverter of PDB (PDA; commit 8a467c1); the
  SPEEDB inverter moved to VDDD, with the bias given a VDDD port, and the comparator's output inverters got
  a series PMOS with PD on its gate (commit ca00804).
- Figures after the fix (`signoff sim crossings/crossings.toml ipd --corner CORNER -j 1` on commit
  61509a4, schematic): 462.55 nA at VDDA 1.08, VDDD 1.32 V (VDDA 110.4, VDDD 312.8, IBIAS 26.7 nA) and
  379.57 nA at VDDA 1.32, VDDD 1.08 V (VDDA 130.3, VDDD 206.3, IBIAS 30.0 nA), both under 500 nA.
