# Clock generator and drivers: power-down leakage

- Seen: two library inverters and two library NAND2 gates drew 30 nA in PD at ff 1.32 V 105 C. The drivers need about 40 gates and the clock generator about 15, which would have used four times the 100 nA budget of the two blocks. The first cut with our own gates still drew 114 nA in clk_gap at the same conditions.
- Cause: the library cells use 0.13 um devices about 1 um wide, and a 0.13 um PMOS leaks 8 nA per um at that corner. Every output held low in PD leaves its pull-up PMOS off across the full supply.
- Fix: our own gates with narrow 0.13 um NMOS, 0.2 um PMOS in logic, and 0.5 um pull-ups (0.7 nA per um) on every driver output that sits low in PD. Those pull-ups only close switches, which is not timing critical. The clock generator's phase outputs got 0.3 um pull-ups, since their rising edges set the gap. clk_gap then read 87 nA.
