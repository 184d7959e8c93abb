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

RESULTS_TABLE

## Commands

On a fresh machine with the chip image, from a clone of this repository:

| Command | What it does |
|---|---|
| `make wake SPEED=fast` | runs the path from power-down to the first valid bit on transistors at the typical corner and prints the wake time |
| `make test` | runs the pytest suite, then `signoff run signoff/pavleak.toml`, then prints `signoff/pending` |

Other targets:

| Target | What it does |
|---|---|
| `make sizing` | sweeps sg13_lv devices in ngspice, builds gm/ID tables in build/sizing/ and writes device sizes into the cells |
| `make leaktest` | runs the leakage test on the model at both polarities and prints both counts and p |
| `make solve KP=48 KN=14` | prints p and the residual offset for a pair of counts |
| `make kcount-negative` | runs one negative-polarity phase II on transistors at tt |
| `make cosim` | compiles the sequencer for ngspice's d_cosim (the signoff and wake targets call it) |
| `make gds` | not built yet: the drawn core is pending |

## Sign-off

The project needs `signoff`, the sign-off command of the chip image (`signoff help`). Only a run that ends in
SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failing item listed in `signoff/pending`,
which CI prints, with the best figure and the reason of each. The locked limits are
`signoff/pavleak.limits.toml`, and `signoff/pavleak.toml` adds the cells, benches and project rows.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block, and the levels pavleak_core and pavleak |
| benches/ | ngspice decks and command benches, one per row |
| rtl/ | the sequencer in SystemVerilog |
| model/ | the real-number SystemVerilog model and its runner |
| tester/ | the Python solver and trim search of the tester |
| sizing/ | the gm/ID tables and the sizing script |
| signoff/ | configuration, locked limits and the pending list |
| doc/ | datasheet, design review, notes of design failures |
| tests/ | pytest suite, logic benches, test cases |
