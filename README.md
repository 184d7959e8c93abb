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

From the CI run of commit 31edfc9 on 2026-12-27 (`.ci/run` on a clean clone with an empty HOME, 8 cores of an
AMD EPYC, from 16:00 UTC; 54.3 minutes in all and 51.1 for the spec check, runs/ci_time.md). `signoff run
signoff/pavleak.toml` ended SIGNOFF OPEN, with every failing item on the pending list and both planted faults
caught, and signoff/core.toml ended SIGNOFF PASS; the run exited 0. "Extracted, trim schematic"
means the bias, OTA, CMFB and switched-capacitor network from their drawn layouts (Magic, capacitance only,
with parallel fingers merged and shorted dummies dropped by layout/reduce.py; doc/layout.md, Extraction) with
the trim, comparator, clock generator and drivers as schematics, since signoff/pavleak.toml simulates the trim
as a schematic; the trim runs drawn only in signoff/core.toml, which also simulates Magic's unreduced netlists
of the other leaves. The full lists of corners and project rows are in build/signoff/pavleak/spec/table.md after
a run. Crossings beyond the four corners (split supplies among them) are in doc/crossings.md, which says which
netlists each run used.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| ota_gain, least OTA gain over +-0.4 V | >= 60 dB | 60.73 dB | slow, fast mode | extracted, trim schematic | met |
| ota_gain_max (project row), greatest gain | <= 74 dB | 72.29 dB | fast, fast mode | extracted, trim schematic | met |
| ota_settle, 0.1 % settling of the largest step | <= 400 ns | 368.7 ns | slow | extracted, trim schematic | met |
| ota_pm, differential loop phase margin, worse of phi1 and phi2 | >= 60 deg | 63.34 deg (phi1) | fast, fast mode | extracted, trim schematic | met |
| cm_pm, common-mode loop phase margin, worse of phi1 and phi2 | >= 45 deg | 70.90 deg (phi1) | slow, fast mode | extracted, trim schematic | met |
| trim_range, offset nulled each way | >= 6 mV | 7.27 mV | slow_cold | extracted, trim schematic | met |
| trim_step (project row), largest step between codes, 8 samples | <= 50 uV | 109.01 uV, 7 of 8 over | tt, sample 6 | extracted, trim schematic | unmet, pending |
| trim_wake (project row), trim current within 1 % after release | <= 0.9 us | 1.66 us | slow | extracted, trim schematic | unmet, pending |
| offset_trimmed, residual at the best code, 8 samples | <= 30 uV | 30.26 uV: codes 267 and 268 read -36.48 and +30.26 uV, so the trim's step at slow leaves no nearer code (runs/offset_trimmed.md run 13); every other sample at the four corners under 28 uV, and every run ran through at once | slow, sample 4 | extracted, trim schematic | unmet, pending |
| offset_trimmed_hot (project row), the same at ff 1.32 V 105 C | <= 30 uV | 40.52 uV, 1 of 8 over: codes 250 and 251 read -44.71 and +40.52 uV; the mean step of 78 uV there leaves the best code up to half a step off | ff 105 C, sample 8 | extracted, trim schematic | unmet, pending |
| conversion_tt and conversion, 128-bit mean at -0.5, 0, +0.5 FS | <= 2 %FS | 0 %FS | every corner | extracted, trim schematic | met |
| conversion_residue (project row), the mean with the integrator's residue | <= 0.8 %FS | 0.050 %FS | slow, +0.5 FS | extracted, trim schematic | met |
| wake_fast, release to first valid decision | <= 2 us | 2.02 us on every rising-edge release at tt, slow and slow_cold; every falling-edge release meets it (1.51 to 1.52 us), and ff -40 C meets it on both edges (1.51 and 1.00 us). Missed at ff 105 C too, at both supplies and on both edges: 2.51 and 3.01 us at 1.32 V, 3.51 and 4.01 us at 1.08 V (falling, rising edge; doc/crossings.md, commit 31a4743). There the output common mode sets the time | slow_cold, edge 1; ff 1.08 V 105 C, edge 1 | extracted, trim schematic | unmet, pending |
| wake_slow (stretch) | <= 20 us | 12.02 us at slow and slow_cold, 8.01 us at tt; no figure at fast | fast | extracted, trim schematic | unmet at fast |
| idd_fast, VDDA current converting | <= 40 uA | 21.01 uA | tt | extracted, trim schematic | met |
| ipd, power-down current of every pin, trim code 256 | <= 500 nA | 293.96 nA, without the sequencer's cells | fast, 105 C | extracted, trim schematic | met |
| ipd_codes (project row), the same at trim codes 255 and 511 | <= 500 nA | 299.71 nA at code 511, the worst of all 512 codes in the sweep of commit 31a4743 (runs/ipd_codes.md) | fast, 105 C, code 511 | extracted, trim schematic | met |
| kcount, count against the model from block parameters | <= 3 | 1 count at tt (67 against 68), 0 at slow, slow_cold and fast (37, 73, 107) | tt | extracted, trim schematic, and model | met |
| model_mean, model against transistors | <= 1.6 %FS | not built | | | pending |
| model_sndr (stretch) | >= 60 dB | not built | | | pending |
| logic_bench, failures of the sequencer's and the burst counter's benches | 0 | 0 | | Icarus | met |
| logic_reset, unknown outputs | 0 | 0 | | Icarus | met |
| flow_setup, flow_hold, flow_route, pavleak_logic through the kit's OpenROAD flow | >= 0 ns, >= 0 ns, 0 | 3.93 ns at the slow corner, 0.110 ns at the fast corner, 0 violations | | ORFS, 20 ns clock, 5 % derate | met |

The earlier CI runs and what each read are in runs/ci_time.md and runs/offset_trimmed.md. Until 4811f97 the bias,
OTA, CMFB and SC network ran from Magic's unreduced netlists; on those, wake_fast at slow on a falling-edge
release missed its first decision by one cycle (2.52 us, CI run of a951865), where the reduced ones pass it with
ITRIM 0.71 mV off against its 0.74 mV window. The CI runs of a951865 to 4811f97 were on a 2.0 GHz Xeon, where a
run takes about 2.5 times as long; the CI of 4811f97 took 143.8 minutes there.

signoff/core.toml on the drawn leaves, in the same CI run (the trim's netlist reduced by layout/reduce.py, the
other leaves Magic's own): SIGNOFF PASS, with DRC clean, LVS matched, the planted layout fault caught, and
ota_gain_drawn 60.73 dB (slow, fast mode; 60.727 dB as on the reduced OTA), sc_ron_drawn 3.46 kohm (slow_cold),
cmfb_preset 0.36 to 0.73 us and trim_range_drawn 7.27 mV (slow_cold), all met.

The leakage test on the model (`make leaktest`, p = 0.999, 20 uV of residual offset) gives k+ = 48 and k- = 14,
which the solver turns back into p = 0.9990182 and 20.0 uV.

## Commands

On a fresh machine with the chip image, from a clone of this repository:

| Command | What it does |
|---|---|
| `make wake SPEED=fast` | runs the path from power-down to the first valid bit on transistors at the typical corner and prints the wake time of each release edge; it exits non-zero while an edge misses the 2 us row, as the rising-edge release at tt does (1.5159 and 2.0159 us on a clean clone of commit 2967a91 with an empty HOME, wake_fast in signoff/pending) |
| `make test` | runs the pytest suite, draws and extracts the core, runs our own LU.b and wide-metal check, then `signoff run` on signoff/pavleak.toml and signoff/core.toml, then prints `signoff/pending` |

Other targets:

| Target | What it does |
|---|---|
| `make sizing` | sweeps sg13_lv devices in ngspice, builds gm/ID tables in build/sizing/ and writes device sizes into the cells |
| `make leaktest` | runs the leakage test on the model at both polarities and prints both counts and p |
| `make solve KP=48 KN=14` | prints p and the residual offset for a pair of counts |
| `make kcount-negative` | runs one negative-polarity phase II on transistors at tt |
| `make crossings` | runs each block's shortest bench at the crossings of the ranges and the trim search at ff 1.08 V 105 C, outside CI (doc/crossings.md) |
| `make cosim` | compiles the sequencer for ngspice's d_cosim (the signoff and wake targets call it) |
| `make gds` | draws the core's leaves (bias, OTA, CMFB, trim, switched-capacitor network) into build/gds/ with gdstk and the kit's PCells |
| `make extract` | extracts the drawn leaves and merges their parallel fingers into build/reduced/ for simulation |
| `make rules` | measures LU.b and the wide-metal spacing rules on each drawn leaf with our own script (layout/rules.py) |
| `make flow` | takes rtl/pavleak_logic.sv (sequencer and burst counter) through the kit's OpenROAD flow into build/flow/ and prints the worst setup slack at the slow corner, the worst hold slack at the fast corner and the violations left after detailed routing |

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
| rtl/ | the sequencer, the burst counter and pavleak_logic, their top, in SystemVerilog |
| flow/ | the OpenROAD flow's configuration, constraints and report parser for pavleak_logic |
| model/ | the real-number SystemVerilog model and its runner |
| tester/ | the Python solver and trim search of the tester |
| sizing/ | the gm/ID tables and the sizing script |
| signoff/ | configuration, locked limits and the pending list |
| crossings/ | the configuration of the crossing corners, run outside CI |
| doc/ | datasheet, design review, notes of design failures |
| runs/ | records of runs made outside CI and of the attempts on unmet rows |
| tests/ | pytest suite, logic benches, test cases |
