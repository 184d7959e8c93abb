# Layout of the integrator core

The integrator core is drawn as leaf cells by short gdstk scripts in layout/, one per leaf, with every
device taken from the kit's PCell library SG13_dev through KLayout's Python (layout/pcell.py, one device per
call, cached in build/gds/pcells). `make gds` writes build/gds/CELL.gds; no GDS is committed. Each leaf is
judged in signoff/core.toml (kind analog): the kit's KLayout DRC deck, Magic's extraction matched by netgen,
and one row on the leaf with its extracted netlist.

![Drawn leaves](core_layout.png)

The plot is made by layout/plot.py from the GDS of `make gds`.

## Leaves

| Cell | Size | Area | Matching |
|---|---|---|---|
| pavleak_bias | 63.0 x 73.6 um | 4,637 um2 | mirror row on IBIAS with end dummies, the copies xra, xrb and xrt sharing the row's centre (DBTABKCBATBD); PMOS sources on VBCM interleaved with end dummies (DSPNPSD) |
| pavleak_ota | 50.8 x 61.8 um | 3,142 um2 | input pair ABBA in one 8-finger row with end dummies; sinks ABBA between tail fingers; cascodes DABBAD; folding sources ABAB... in one 26-finger row |
| pavleak_cmfb | 48.6 x 73.6 um | 3,577 um2 | P-side switches mirror the N side; refresh, sense, sense, refresh caps in one row with mirrored plate tabs |
| pavleak_sc | 122.4 x 129.4 um | 15,835 um2 | Cs and Ci as one 4 x 4 common-centroid unit array (a Latin square) in a ring of 20 dummies; P and N switches mirrored about the array's axis |
| pavleak_trim | 230.4 x 292.8 um | 67,458 um2 | 98 unit rows of 16 units, reference and segments interleaved by rows and mirrored about the array's centre, dummy fingers and rows around the array |

Areas are the figures of `signoff run signoff/core.toml` on commit 61509a4 (SIGNOFF PASS: DRC clean, LVS
matched, each leaf's row met on its extracted netlist). The bias has no row of its own there: the
benches of the OTA, CMFB and trim rows (ota_dc, cmfb_preset, trim_range) run with it drawn. The arrangements are pattern constants at the top
of each script (ARRAY in sc.py, PAIR, SINK, CASCODE and FOLD in ota.py, ROWS in trim.py, MIRROR and
SOURCES in bias.py), so a slip in one letter moves one unit, which is what the planted layout fault does.

The SC array wires each unit to the channel beside it, and each channel carries all eight plate nets. The
dummies have both plates on VSS. Every group has one unit in each row and column, so its centroid lies at
the array's centre.

## Extraction

Magic extracts capacitance only ("c"); wire resistance is not extracted. The estimated wire loads and bottom-plate estimates left
the leaf schematics when the leaves were drawn, and the loads between blocks moved to pavleak_core and
pavleak. signoff/pavleak.toml simulates the extracted bias, OTA, CMFB and SC network. The trim stays a
schematic there (signoff/pending), and signoff/core.toml simulates it drawn. With the extracted bias (`signoff sim` of a copy of the
configuration with the bias's layout key, on commit 5a2aaf8), wake at tt gave 1.5155 and 2.0155 us and
ota_pm and cm_pm at fast 76.6 and 83.3 deg, as with the schematic bias; ota_gain at fast and slow_cold moved by
0.1 dB or less; trim_range at slow_cold read 7.27 mV.

`make extract` runs Magic's extraction of every drawn leaf (`signoff extract layout/extract.toml`, into
build/extracted/), and layout/reduce.py merges each leaf's parallel fingers into one device and drops its
shorted dummies, MOS and MIM alike, into build/reduced/. Every one of Magic's capacitors stays, and parallel
ones of one pair of nets are summed. signoff/pavleak.toml simulates these reduced netlists (`extracted` in
its [[cell]] entries), and signoff checks that each matches its schematic. signoff/core.toml simulates
Magic's own netlists of the bias, OTA, CMFB and SC network and the reduced trim, so its OTA and SC rows
repeat pavleak.toml's on the unreduced extraction.

| Cell | MOS in Magic's netlist | MOS reduced | Capacitors, both |
|---|---|---|---|
| pavleak_bias | 56 | 25 | 130 |
| pavleak_ota | 94 | 17 | 113 |
| pavleak_cmfb | 62 | 44 | 229 |
| pavleak_sc | 46 (and 36 MIM units, 20 of them dummies) | 46 (16 MIM units) | 455 |
| pavleak_trim | 3,662 | 124 | 670 |

The merge is exact for the nominal devices: fingers of one width in parallel carry what one device of their
summed width, fingers and junctions carries. With mismatch each merged device draws once, with the spread of
its whole area, as the kit's mismatch model scales it; its fingers would have drawn apart. At tt ota_dc read
66.914 and 67.697 dB (slow and fast mode) reduced and 66.913 and 67.710 dB on Magic's netlist, in 58 s against
142 s of wall time (`signoff sim` of both configurations on the working tree of 2026-12-27). sc_ron on the reduced SC
network with its 100 Gohm shunt and on Magic's netlist without it agreed within 0.04 % at the four corners.

Largest couplings between signal nets, read from the extracted netlists of commit 75d4bfa:

| Cell | Nets | Coupling |
|---|---|---|
| pavleak_sc | adjacent enable tracks | 16 to 16.7 fF |
| pavleak_sc | OUTP to XN, OUTN to XP | 12.9, 12.6 fF (in parallel with Ci, equal on both sides) |
| pavleak_sc | XN to RPP, XP to RPN | 12.1, 11.9 fF |
| pavleak_ota | TRIMP to PS, TRIMN to PS | 6.7, 6.6 fF |
| pavleak_cmfb | RI to RN, RI to RP | 4.2, 4.1 fF |
| pavleak_trim | ITRIM to RG | 151 fF, mostly inside the reference cascode rows |
| pavleak_trim | each Mk to RG | 29 to 30 fF |
| pavleak_trim | Dk to Mk | 3.1 fF |

## Our own rule check

layout/rules.py (KLayout's Python) measures two of the kit's rules on each drawn leaf, because the
specification asks for them to be measured by our own script as well:

- LU.b: every part of an N+ active area outside an n-well lies within 20 um of a substrate tie.
- Wide-metal spacing: 0.22 um on Metal1 beside lines wider than 0.3 um, 0.24 um on Metal2 to Metal5 beside
  lines wider than 0.39 um, over a parallel run above 1 um; 0.6 um where width and run pass 10 um; 5 um on
  TopMetal2 beside lines wider than 5 um over a run above 50 um.

`make rules` runs it in CI. A file that is missing or unreadable fails the run. Its tests write one GDS
case for each rule in tests/cases/layout_rules.py and check that each violation is found and that the
clean case passes.

## Not checked

- Antenna rules and density (signoff runs density only on finished tiles).
- The comparator, clock generator and drivers are not drawn; they are schematics outside the core.
