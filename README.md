# pavleak

pavleak is a single-bit, first-order switched-capacitor delta-sigma modulator in IHP SG13G2 for the
housekeeping channel of a power-management chip. It converts rail voltages and sense currents in bursts, wakes
from power-down in 2 us, and measures its own integrator leakage p with one DC test level: the integrator is
charged by the test level in one cycle of every 32 with the feedback zeroed (phase I), then discharged with the
test level as the DAC reference while a sequencer counts the run k (phase II). A solver on the tester side
fits p and the residual offset from the counts of both polarities.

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

All figures come from the schematic netlists (no layout is drawn), from `signoff run signoff/pavleak.toml -j 6`
on the design of commit e414847 on 2026-12-24 (84 minutes on 6 cores, beside the crossing runs), unless the row
says otherwise. cm_pm comes from `signoff sim signoff/pavleak.toml cm_loop --corner CORNER` at each corner on
commit 9d65761, whose bench sets CMC by a DC servo. The full lists of corners and project rows are in
build/signoff/pavleak/spec/table.md after a run. Crossings beyond the four corners (split supplies among them)
are in doc/crossings.md.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| ota_gain, least OTA gain over +-0.4 V | >= 60 dB | 60.7 dB | slow, fast mode | schematic | met |
| ota_gain_max (project row), greatest gain | <= 74 dB | 72.3 dB | fast, fast mode | schematic | met |
| ota_settle, 0.1 % settling of the largest step | <= 400 ns | 392.1 ns | slow | schematic | met |
| ota_pm, differential loop phase margin | >= 60 deg | 78.4 deg | fast, fast mode | schematic | met |
| cm_pm, common-mode loop phase margin | >= 45 deg | 84.1 deg | fast, fast mode | schematic | met |
| trim_range, offset nulled each way | >= 6 mV | 7.36 mV | slow_cold | schematic | met |
| trim_step (project row), largest step between codes, 8 samples | <= 50 uV | 114.8 uV | tt, sample 8 | schematic | unmet, pending |
| trim_wake (project row), trim current within 1 % after release | <= 0.9 us | 1.65 us | slow | schematic | unmet, pending |
| offset_trimmed, residual at the best code, 8 samples | <= 30 uV | 28.2 uV | slow, sample 8 | schematic | met |
| conversion_tt, 128-bit mean at -0.5, 0, +0.5 FS | <= 2 %FS | 0 %FS | tt | schematic | met |
| conversion, same at every corner | <= 2 %FS | 0 %FS | every corner | schematic | met |
| wake_fast, release to first valid decision | <= 2 us | 2.52 us; met at fast on both edges and at tt on a falling-edge release | slow and slow_cold, edge 0 | schematic | unmet, pending |
| wake_slow (stretch) | <= 20 us | 4 of 8 runs with no valid decision within 48 us | | schematic | unmet |
| idd_fast, VDDA current converting | <= 40 uA | 21.2 uA | tt | schematic | met |
| ipd, power-down current of every pin | <= 500 nA | 480.7 nA, without the sequencer's cells; 1109 and 3356 nA at split supplies (doc/crossings.md) | fast, 105 C | schematic | met at the CI corner; pending at split supplies |
| kcount, count against the model | <= 3 | 4 at fast; 0 at tt and slow, 1 at slow_cold | fast | schematic and model | unmet, pending |
| model_mean, model against transistors | <= 1.6 %FS | not built | | | pending |
| model_sndr (stretch) | >= 60 dB | not built | | | pending |
| logic_bench, failures | 0 | 0 | | Icarus | met |
| logic_reset, unknown outputs | 0 | 0 | | Icarus | met |
| flow_setup, flow_hold, flow_route | >= 0 ns, >= 0 ns, 0 | not built | | | pending |

The leakage test on the model (`make leaktest`, p = 0.999, 20 uV of residual offset) gives k+ = 48 and k- = 14,
which the solver turns back into p = 0.9990182 and 20.0 uV.

## Commands

On a fresh machine with the chip image, from a clone of this repository:

| Command | What it does |
|---|---|
| `make wake SPEED=fast` | runs the path from power-down to the first valid bit on transistors at the typical corner and prints the wake time |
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
