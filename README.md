# pavleak

pavleak is a single-bit, first-order switched-capacitor delta-sigma modulator in IHP SG13G2 for the
housekeeping channel of a power-management chip. It converts rail voltages and sense currents in bursts, is
specified to wake from power-down in 2 us, which it does not yet meet at every corner, and measures its own
integrator leakage p with one DC test level: the integrator is charged by the test level in one cycle of every
32 with the feedback zeroed (phase I), then discharged with the test level as the DAC reference while a
sequencer counts the run k (phase II). A solver on the tester side fits p and the residual offset from the
counts of both polarities.

```
 INP/INN --[input mux]--+            +----------------------------- BIT -----+
                        |  phi1      |                                        |
 VCM ------------------ +--[Cs]--+--[OTA + CMFB + trim]--+--[StrongARM]--[SR]--+-- DOUT
                        |  phi2  |     |   Ci   |        |
 VREFP/VREFN/VCM/INP/INN+-[DAC and test mux]   +--------+
 CLK --[clock generator]--[switch drivers] <-- SEL_IN, SEL_REF <-- [sequencer, SystemVerilog] --> K, K_OVF, DONE
 IBIAS --[mirror bias, SPEED 5:1, PD gating]--> OTA, trim
```

## Results

From the CI run of commit 639e666 on 2026-12-25 (`.ci/run` on a clean clone with an empty HOME, 8 cores; the spec
check of `signoff run signoff/pavleak.toml` 12:12 to 13:40 UTC, 87.9 minutes, runs/ci_time.md). No run stopped,
and every binding row has a figure at every corner. That run ended SIGNOFF FAIL only because two pending rows,
kcount and conversion_residue, had nothing failing under them any more; commit 8fb8355 removes them, and its own
CI run's verdict and time are at the end of this section. Every figure here is from that run, except those
that name their own runs. "Extracted, trim schematic" means the bias, OTA, CMFB and switched-capacitor network
from their drawn layouts (Magic, capacitance only) with the trim, comparator, clock generator and drivers as
schematics, since signoff/pavleak.toml simulates the trim as a schematic; the trim runs drawn only in
signoff/core.toml. The full lists of corners and project rows are in
build/signoff/pavleak/spec/table.md after a run. Crossings beyond the four corners (split supplies among them)
are in doc/crossings.md, which says which netlists each run used.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| ota_gain, least OTA gain over +-0.4 V | >= 60 dB | 60.72 dB | slow, fast mode | extracted, trim schematic | met |
| ota_gain_max (project row), greatest gain | <= 74 dB | 72.29 dB | fast, fast mode | extracted, trim schematic | met |
| ota_settle, 0.1 % settling of the largest step | <= 400 ns | 368.5 ns | slow | extracted, trim schematic | met |
| ota_pm, differential loop phase margin, worse of phi1 and phi2 | >= 60 deg | 64.1 deg (phi1) | fast, fast mode | extracted, trim schematic | met |
| cm_pm, common-mode loop phase margin, worse of phi1 and phi2 | >= 45 deg | 74.0 deg (phi1) | slow, fast mode | extracted, trim schematic | met |
| trim_range, offset nulled each way | >= 6 mV | 7.27 mV | slow_cold | extracted, trim schematic | met |
| trim_step (project row), largest step between codes, 8 samples | <= 50 uV | 91.4 uV | tt, sample 1 | extracted, trim schematic | unmet, pending |
| trim_wake (project row), trim current within 1 % after release | <= 0.9 us | 1.66 us | slow | extracted, trim schematic | unmet, pending |
| offset_trimmed, residual at the best code, 8 samples | <= 30 uV | 29.66 uV, 0.34 uV inside the row, since the trim's step at slow leaves no nearer code (CI run of 9560221, runs/offset_trimmed.md run 8); every other corner under 25.2 uV | slow, sample 3 | extracted, trim schematic | met |
| conversion_tt and conversion, 128-bit mean at -0.5, 0, +0.5 FS | <= 2 %FS | 0 %FS | every corner | extracted, trim schematic | met |
| conversion_residue (project row), the mean with the integrator's residue | <= 0.8 %FS | 0.058 %FS | slow, +0.5 FS | extracted, trim schematic | met |
| wake_fast, release to first valid decision | <= 2 us | 2.52 us at the CI corners; met at ff -40 C (1.51 and 1.00 us) and at tt on a falling-edge release (1.52 us). Missed at ff 105 C too, at both supplies and on both edges, by more than at the CI corners: 2.51 and 3.01 us at 1.32 V, 3.51 and 4.01 us at 1.08 V (falling, rising edge; doc/crossings.md, commit 31a4743). There the output common mode sets the time | slow and slow_cold, edge 0; ff 1.08 V 105 C, edge 1 | extracted, trim schematic | unmet, pending |
| wake_slow (stretch) | <= 20 us | 12.02 us at slow and slow_cold, 8.01 us at tt; no figure at fast | fast | extracted, trim schematic | unmet at fast |
| idd_fast, VDDA current converting | <= 40 uA | 21.0 uA | tt | extracted, trim schematic | met |
| ipd, power-down current of every pin, trim code 256 | <= 500 nA | 376.33 nA, without the sequencer's cells (CI run of 9560221) | fast, 105 C | extracted, trim schematic | met |
| ipd_codes (project row), the same at trim codes 255 and 511 | <= 500 nA | 382.19 nA at code 511 (CI run of 9560221), the worst of all 512 codes in the sweep of commit 31a4743 (runs/ipd_codes.md) | fast, 105 C, code 511 | extracted, trim schematic | met |
| kcount, count against the model from block parameters | <= 3 | 1 (9 against 10); 0 at tt, slow_cold and fast (K 60, 72, 105) | slow | extracted, trim schematic, and model | met |
| model_mean, model against transistors | <= 1.6 %FS | not built | | | pending |
| model_sndr (stretch) | >= 60 dB | not built | | | pending |
| logic_bench, failures | 0 | 0 | | Icarus | met |
| logic_reset, unknown outputs | 0 | 0 | | Icarus | met |
| flow_setup, flow_hold, flow_route | >= 0 ns, >= 0 ns, 0 | not built | | | pending |

The CI run of commit 8fb8355, which removes those two pending rows and changes no bench, cell or configuration
besides (`.ci/run` on a clean clone with an empty HOME, 8 cores, 13:45 to 15:05 UTC): pytest passed and
`signoff run signoff/pavleak.toml` ended SIGNOFF OPEN (29 of 37 items, every failing one on the pending list;
spec check 80.2 minutes, 603 run-minutes, kcount last). `signoff run signoff/core.toml` then ended SIGNOFF
ERROR, because build/signoff/core held files that a stopped process of the earlier CI run, killed too late,
had written into the new clone; run again in that clone with that folder removed (an empty HOME, 7.5 minutes), it
ended SIGNOFF PASS.

The CI run of commit 9560221 (`.ci/run` on a clean clone with an empty HOME, 8 cores, 08:11 to 09:47 UTC on
2026-12-26, 95 minutes in all): pytest passed; `signoff run signoff/pavleak.toml` ended SIGNOFF FAIL after 86.0
minutes of spec check, because the count bench's trim deck at slow_cold stopped with a timestep too small (the
failure note on the gear stall at the mirror gate), so kcount had no figure there; every other run gave one, and
offset_trimmed was met at 29.66 uV, so its pending row is gone. `signoff run signoff/core.toml` ended SIGNOFF PASS.
The count bench now runs a stopped deck once more at reltol 5e-5.

The CI run of commit dc2cc23, which adds that rerun and changes no cell (`.ci/run` on a clean clone with an empty
HOME, 8 cores, 09:48 to 11:16 UTC on 2026-12-26, 88 minutes in all): pytest passed (370 tests);
`signoff run signoff/pavleak.toml` ended SIGNOFF OPEN (31 of 38 items, every failing one on the pending list;
spec check 79.4 minutes). The count bench's trim deck at slow_cold stopped at 15.4841 us as before and its rerun
ran through; kcount read 1 count at slow (9 against 10) and 0 elsewhere (K 60, 72, 105 at tt, slow_cold and fast).
Every other figure repeated the run of 9560221. `signoff run signoff/core.toml` ended SIGNOFF PASS.

signoff/core.toml on the drawn leaves (the trim's netlist reduced by layout/reduce.py): DRC clean, LVS
matched, the planted layout fault caught, and ota_gain_drawn 60.72 dB (slow, fast mode), sc_ron_drawn 3.46 kohm
(slow_cold), cmfb_preset 0.36 to 0.73 us and trim_range_drawn 7.27 mV (slow_cold), all met.

The leakage test on the model (`make leaktest`, p = 0.999, 20 uV of residual offset) gives k+ = 48 and k- = 14,
which the solver turns back into p = 0.9990182 and 20.0 uV.

## Commands

On a fresh machine with the chip image, from a clone of this repository:

| Command | What it does |
|---|---|
| `make wake SPEED=fast` | runs the path from power-down to the first valid bit on transistors at the typical corner and prints the wake time of each release edge; it exits non-zero while an edge misses the 2 us row, as the rising-edge release at tt does (2.0159 us on commit dc2cc23, wake_fast in signoff/pending) |
| `make test` | runs the pytest suite, draws and extracts the core, runs our own LU.b and wide-metal check, then `signoff run` on signoff/pavleak.toml and signoff/core.toml, then prints `signoff/pending` |

Other targets:

| Target | What it does |
|---|---|
| `make sizing` | sweeps sg13_lv devices in ngspice, builds gm/ID tables in build/sizing/ and writes device sizes into the cells |
| `make leaktest` | runs the leakage test on the model at both polarities and prints both counts and p |
| `make solve KP=48 KN=14` | prints p and the residual offset for a pair of counts |
| `make kcount-negative` | runs one negative-polarity phase II on transistors at tt |
| `make crossings` | runs each block's shortest bench at the crossings of the ranges, outside CI (doc/crossings.md) |
| `make cosim` | compiles the sequencer for ngspice's d_cosim (the signoff and wake targets call it) |
| `make gds` | draws the core's leaves (bias, OTA, CMFB, trim, switched-capacitor network) into build/gds/ with gdstk and the kit's PCells |
| `make extract` | extracts the drawn trim and merges its parallel fingers into build/reduced/ for simulation |
| `make rules` | measures LU.b and the wide-metal spacing rules on each drawn leaf with our own script (layout/rules.py) |

## Sign-off

The project needs `signoff`, the sign-off command of the chip image (`signoff help`). Only a run that ends in
SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failing item listed in `signoff/pending`,
which CI prints, with the best figure and the reason of each. The locked limits are
`signoff/pavleak.limits.toml`, and `signoff/pavleak.toml` adds the cells, benches and project rows.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block, and the levels pavleak_core and pavleak |
| layout/ | the gdstk scripts of the drawn leaves, the PCell bridge, our own rule check and the netlist reduction |
| benches/ | ngspice decks and command benches, one per row |
| rtl/ | the sequencer in SystemVerilog |
| model/ | the real-number SystemVerilog model and its runner |
| tester/ | the Python solver and trim search of the tester |
| sizing/ | the gm/ID tables and the sizing script |
| signoff/ | configuration, locked limits and the pending list |
| crossings/ | the configuration of the crossing corners, run outside CI |
| doc/ | datasheet, design review, notes of design failures |
| runs/ | records of runs made outside CI and of the attempts on unmet rows |
| tests/ | pytest suite, logic benches, test cases |
