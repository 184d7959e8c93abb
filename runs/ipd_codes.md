# ipd at every trim code

Power-down current of every pin at ff 1.32 V 105 C with the trim pins held at a code, against the 500 nA of
the specification's power-down row. The locked row runs the ipd deck at its default code 256; the project
row ipd_codes runs it at 255 and 511. Every figure here is from the ipd deck (benches/ipd.sp with
benches/rig.inc) through `signoff sim`, with the bias, OTA, CMFB and switched-capacitor network extracted.

## Before the decode's header, commit 48e8e96

`signoff sim signoff/pavleak.toml ipd` (trim schematic):

| Code | Every pin | VDDD |
|---|---|---|
| 256 | 473.91 nA | 303.72 nA |
| 255 | 508.35 nA | 334.32 nA |
| 511 | 518.35 nA | 343.86 nA |

## After it, commit 31a4743

Every code on the trim schematic: `signoff sim signoff/pavleak.toml ipd --corner fast --at temp=105 --at
code=0,1,...,511 -j 5`, 34 minutes on 5 cores. Codes 0, 63, 255, 256 and 511 again with the trim's
extracted netlist (from `make extract`), through a copy of the configuration whose trim cell has the layout
and extracted keys.

| Code | Every pin, schematic | VDDD, schematic | Trim pins, schematic | Every pin, extracted |
|---|---|---|---|---|
| 0 | 372.60 nA | 207.57 nA | 1.17 nA | 372.52 nA |
| 63 | 377.18 nA | 207.54 nA | 4.62 nA | 376.99 nA |
| 255 | 379.86 nA | 207.52 nA | 7.32 nA | 379.57 nA |
| 256 | 375.92 nA | 207.54 nA | 3.27 nA | 375.76 nA |
| 511 | 381.78 nA | 207.28 nA | 9.47 nA | 381.42 nA |

Over all 512 codes the total runs from 372.60 nA at code 0 to 381.78 nA at code 511, which is the worst code.
VDDD stays within 207.28 to 207.57 nA. What still follows the code is the trim pins' own current, about
0.9 nA for each pin held high, and VDDA, within 1.3 nA. The next codes (495, 503, 479) read 381.43 to 381.44 nA.

## Split supplies, commit 31a4743

`signoff sim crossings/crossings.toml ipd --corner CORNER --at code=255,256,511 -j 3`, trim schematic:

| Corner | 255 | 256 | 511 |
|---|---|---|---|
| split_low_analog_hot (VDDA 1.08 V, VDDD 1.32 V) | 363.09 nA | 359.12 nA | 365.00 nA |
| split_low_digital_hot (VDDA 1.32 V, VDDD 1.08 V) | 293.74 nA | 292.65 nA | 294.21 nA |

## The CI run of commit 9560221

The clock generator's local nets carry 2 fF wire loads since that commit. In the CI run (`.ci/run` on a clean
clone with an empty HOME, 2026-12-26) ipd read 376.33 nA at code 256 and ipd_codes 382.19 and 380.28 nA at codes
511 and 255, 0.41 and 0.42 nA above the table. clk_gap's power-down current of the clock generator and drivers
(fast, 105 C, schematic) read 95.71 nA on that commit and 95.30 nA on ae6c7d1 (`signoff sim
signoff/pavleak.toml clk_gap --corner fast --at temp=105`), the same 0.41 nA, which points to some of the new loads
charging with CLK in power-down (not traced further). The sweep of all 512 codes was not run again.
