# Trim decode: power-down current at codes with the low bits set

- Seen: the ipd deck at ff 1.32 V 105 C read 473.91 nA at trim code 256 but 508.35 nA at code 255 and
  518.35 nA at code 511 against the 500 nA row (`signoff sim signoff/pavleak.toml ipd` on commit 48e8e96,
  trim schematic, the other leaves extracted). VDDD alone rose from 303.7 to 343.9 nA. The locked row runs
  the deck's default code 256 only, so CI never saw it.
- Cause: the trim pins are static and keep the code of the tester's search in PD. The thermometer decode
  and the complements of the binary bits are 19 kit cells, and they stayed on VDDD in PD. At ff 105 C each
  leaks several nA, more with its input high, and code 256 sets few decode inputs high.
- Fix: a PMOS header (0.5 x 0.13 um, gate on PD) feeds the 19 cells from their own rail VDDT, which sits
  at 0.11 V in PD and takes every steering gate down with it. The fixed unit's always-on switch takes its
  gate from VDDT, as the layout already joined it to the cells' rail. The layout gives the header its own
  well with a tap and splits the VDDD strap at it (commit 31a4743).
- Figures after the fix (runs/ipd_codes.md, commit 31a4743): 372.60 to 381.78 nA over all 512 codes on the
  trim schematic, worst at code 511, with VDDD at 207.3 to 207.6 nA at every code; 372.52 to 381.42 nA on
  the trim's extracted netlist at codes 0, 63, 255, 256 and 511. trim_wake at the four CI corners and wake
  at slow on both edges read the same as before to the printed digit.
