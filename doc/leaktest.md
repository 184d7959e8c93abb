# Leakage test

The integrator's leak p is measured with one DC test level C (1.2 mV differential at INP/INN). The sequencer steers the input mux and the DAC mux of the modulator and counts. In phase I the test level charges the integrator once every 32 cycles with the feedback zeroed, so it settles at

    Y = C p^m / (1 - p^(m+1)),  m = 31

plus the state offset s = vos A. In phase II the input is grounded and the test level becomes the DAC reference, signed by BIT, so every cycle moves the state one step of C towards zero. The count K is the number of steps until the comparator output changes. A second run with POL = 1 crosses the input mux in the charging cycles, so the integrator charges to -Y + s and phase II discharges it upwards with the same reference. The tester solves the two counts for p and the lumped offset.

## Sequencer

| Port | Direction | Meaning |
|---|---|---|
| CLK | in | modulator clock, high is phi1 |
| RST_N | in | asynchronous reset, active low |
| PD | in | power-down, asynchronous reset and clock gate |
| TEST_START | in | a rising level starts a test |
| POL | in | 0 charges to +Y, 1 to -Y |
| CHARGE[2:0] | in | phase I lasts 2^(11 + CHARGE) cycles, 0 skips it |
| DOUT | in | buffered comparator bit |
| SEL_IN[1:0] | out | input mux code, 00 straight, 01 crossed, 10 grounded |
| SEL_REF[1:0] | out | DAC mux code, 00 reference, 01 analog ground, 10 test level |
| K[9:0] | out | count, 0 outside phase II and DONE |
| K_OVF | out | phase II reached 1023 without a crossing |
| DONE | out | run finished, held until the next TEST_START |
| FIRST | out | bit 0 of phase II |

Every register runs from CLK through a latch-and-AND clock gate (the kit's sg13g2_lgcp_1 in synthesis) that is closed while PD is high. PD and RST_N reset every register asynchronously, so in power-down the outputs are 00/00 with DONE, K_OVF, K and FIRST at 0, and no flip-flop sees a rising clock edge. The state machine and DOUT sampling change on the falling edge of CLK. Each mux code moves on the CLK edge that starts the half period of the phase that uses it: SEL_IN on the rising edge, from a code chosen at the falling edge before, and SEL_REF on the falling edge, from the state as it stood before that edge. The clock generator opens each phase a non-overlap gap after that edge and closes the other phase a few ns after it, so neither code moves while its phase is open. TEST_START is taken on a falling edge in normal mode or after DONE, and ignored during a run. A level held high counts as one start.

## Cycle numbering

Cycle n starts at the rising edge of CLK. The comparator strobes the state y[n] at that edge, phi1 samples the input mux output x[n], and phi2 gives y[n+1] = p y[n] + (Cs/Ci)(x[n] - d[n]). The model and the transistor benches use these rules:

- TEST_START is sampled at the falling edge of the last normal cycle. The next cycle is cycle 0 of phase I, or bit 0 of phase II when CHARGE = 0.
- Phase I runs cycles c = 0 to 2^(11 + CHARGE) - 1. Cycle c takes the test level (SEL_IN 00, or 01 for POL = 1) when c is a multiple of 32, VCM otherwise (SEL_IN 10). SEL_REF is 01 in every phase I cycle. The last charging cycle is therefore followed by exactly 31 grounded cycles.
- The charged state is y at the strobe of phase II cycle 0, after the last phase I charge transfer.
- Phase II cycle j has SEL_IN 10 and SEL_REF 10. Bit j is the strobe at its rising edge, and the sequencer samples it at its falling edge. Bit 0 is stored as FIRST.
- K is the index j of the first bit that differs from bit 0. The state at bit K has had exactly K discharge steps, those of cycles 0 to K - 1. The phi2 of cycle K still applies one more step, which no count includes.
- DONE rises at the falling edge of cycle K. SEL_IN returns to 00 at the rising edge of cycle K + 1 and SEL_REF at its falling edge.
- If bit 1023 still equals bit 0, K = 1023 with K_OVF and DONE set at the falling edge of cycle 1023. A crossing at exactly bit 1023 gives K = 1023 without K_OVF, which the solver refuses all the same.

A bench that presets the integrator for CHARGE = 0 must write the state after the phi2 of the cycle whose falling edge takes TEST_START, because that cycle is still a normal conversion.

Phase I must be long enough for the start state to die out, as p^N with N = 2^(11 + CHARGE). Starting from the offset state that the trim search leaves, the charged state misses Y by Y p^N, so we use the smallest CHARGE with Y p^N < C/4, a quarter of a count.

| p | CHARGE | N |
|---|---|---|
| 0.99 to 0.998 | 1 | 4096 |
| 0.999 | 2 | 8192 |
| 0.9995 | 3 | 16384 |
| 0.9998 | 4 | 32768 |
| 0.9999 | 6 | 131072 |

## Solver

For a run that starts from +-Y + s and ends at the comparator threshold Vc, with k the crossing index:

    Y p^k+ - C (1 - p^k+)/(1 - p) = Vc - s
    -Y p^k- + C (1 - p^k-)/(1 - p) = Vc - s

The solver takes the difference of the two left sides, scans it for sign changes on a logarithmic grid of 1 - p over (0.99, 0.99999), and bisects each one. The lumped offset (Vc - s) follows from either equation. It is printed as the output-referred value and as the input-referred residual -(Vc - s)(1 - p), which equals the OTA offset vos when the comparator threshold is small. A pair is refused with a message and exit code 1 when:

- either count is 1023, or K_OVF was set,
- no p in (0.99, 0.99999) fits,
- the fitted charged state Y + |Vc - s| exceeds the 0.4 V linear range, which removes (600, 600) at Y = 731 mV and (31, 1023) at Y = 633 mV.

A scan of the pairs up to 1022 (every third k+ against every fifth k-) found a single sign change for p in (0.5, 1 - 1e-8), so the bracket normally holds one root, and a test repeats this on a coarser grid. Should a different level or m give two, the solver keeps the one whose charged state lies inside the linear range, and refuses the pair when both or neither do, because the counts alone can't tell them apart. The lower end of the bracket is reached at k+ = k- = 3 (p = 0.99112), and (2, 2) is refused. Valid counts never reach the upper end.

Whole counts limit the accuracy. In the tests, with offsets up to the size of Y, the fitted 1 - p is within 25 % below p = 0.998 (runs of 1 to 10 counts), 5 % up to 0.9995 and 2 % above, and the lumped offset within half a test level.

## Trim search

The tester nulls the offset before the two runs. It runs the test with a zero level, where the integrator charges to s - Vc alone and phase II never crosses (K_OVF). FIRST then gives the sign of the residual. The search sets the nine trim bits from the MSB down, which ends on the last code before the residual changes sign. That code and its neighbour across zero are then run at both polarities, and the one with the smaller |k+ - k-| is kept. Any run whose FIRST does not match POL (1 for POL = 0, 0 for POL = 1) is rejected, because its charged state has the wrong sign.

## Model

The model is a real-number SystemVerilog module with the digital pins of the modulator and real inputs INP, INN, VREFP and VREFN. At each rising CLK edge it strobes BIT = (y > VCMP) and holds the input mux output, and at each falling edge it applies

    y = P y + GAIN (x - d + VOS) + noise

where d is the DAC mux output times (2 BIT - 1). The offset enters every cycle, so with no input the state settles at s = VOS GAIN / (1 - P) = vos A. PD resets y to 0.

| Parameter | Default | Meaning |
|---|---|---|
| P | 0.999 | leak |
| VOS | 0 | input-referred integrator offset, V |
| VCMP | 0 | comparator threshold Vc, V |
| GAIN | 1 | Cs/Ci |
| NOISE_SIGMA | 0 | kT/C noise per cycle, V (seeded $dist_normal) |
| Y0 | 0 | state at time zero, V |
| SEED | 1 | noise seed |

The model counts every code change that could reach an open phase (SEL_IN while CLK is high except on the rising edge itself, or on the falling edge; SEL_REF the other way round), and the logic bench requires both counts to be zero. The model samples the input and makes the charge transfer 0.5 ns after the falling edge, once SEL_REF has moved.

## Commands

| Task | Command |
|---|---|
| leakage test on the model | `python3 model/run.py leaktest [--p 0.999] [--vos 20e-6] [--vcmp 0] [--charge 2]` |
| one model run | `python3 model/run.py run --pol 0 --charge 0 --y0 0.0569` |
| solver | `PYTHONPATH=tester python3 -m pavleak_tester.solve KP KN` |
| cosim image | `python3 model/build_cosim.py` |
| logic bench, reset test | `python3 tests/logic/run_logic.py bench`, `... reset` |

The leakage test starts both runs from the offset state s that the trim search leaves. Model runs write only into build/model/.

## Model counts

These are from the model, run with the commands above on 2026-12-23 (no noise, Cs/Ci = 1, vos = 20 uV unless stated).

| p | CHARGE | k+ | k- | fitted p | residual offset |
|---|---|---|---|---|---|
| 0.999, vos = 0 | 2 | 31 | 31 | 0.9990226 | 0.0 uV |
| 0.999 | 2 | 48 | 14 | 0.9990182 | 20.04 uV |
| 0.9995 | 3 | 95 | 28 | 0.9995013 | 20.05 uV |
| 0.9998 | 4 | 238 | 71 | 0.9998006 | 19.98 uV |
| 0.9998, Vc = 3 mV | 4 | 235 | 73 | 0.9998000 | 19.44 uV |
| 0.9999, vos = 2 uV | 6 | 324 | 291 | 0.9999001 | 1.98 uV |

## Sequencer in ngspice

The transistor benches run the sequencer through d_cosim with Icarus. The image must be built first with `python3 model/build_cosim.py`, which writes build/cosim/pavleak_seq.vvp when it is missing or older than the RTL. A deck includes the rig and instantiates it:

    .include ../benches/seq_cosim.inc
    xseq CLK RST_N PD TEST_START POL CHARGE2 CHARGE1 CHARGE0 DOUT
    + SEL_IN1 SEL_IN0 SEL_REF1 SEL_REF0 DONE K_OVF FIRST VDDD VSS seq_rig

Inputs pass adc bridges with one threshold at VDDD/2. The outputs change a flip-flop's clock-to-output after the CLK edge that clocks them (0.14 ns at 1.32 V to 0.36 ns at 1.08 V, from sg13g2_dfrbp_1 in the kit's fast and slow Liberty), with 0.2 ns edges, and each control output enters the circuit through an sg13g2_buf_1 on VDDD. K is not a pin. It leaves on the internal nodes K9 to K0 at 0 V or 1 V, and a deck reads it as

    let kcount = (v(xseq.k9) gt 0.5)*512 + (v(xseq.k8) gt 0.5)*256 + ... + (v(xseq.k0) gt 0.5)
    meas tran k find kcount at=TEND

The rig was checked with CLK from a pulse source through 1 kohm and DOUT from a pulse, at tt, slow, slow_cold and fast. With CHARGE = 0 and DOUT falling before the seventh bit it read K = 6, FIRST = 1 and DONE = 1. With PD high from time zero every output read 0. After the change to a flip-flop's delay, a deck with the rig alone (tt models, DOUT held high, TEST_START with CHARGE = 0) gave SEL_IN1 at the buffer's output rising 0.59 ns after the CLK edge at VDDD 1.08 V and 0.50 ns at 1.32 V, and SEL_REF1 the same after the falling edge half a period later.

## Count on transistors

The count bench (`benches/kcount.py`, rows kcount and kcount_negative) compares the count of one phase II on the schematic with the model's count from the same charged state. It is one command that runs three decks in its own folder, all on the same netlist and mismatch sample, and gives the model parameters from block simulations at the corner, never from the run it is compared with.

1. Cs/Ci from the netlist: the capacitors of the switched-capacitor network, read from $SIGNOFF_NETLIST with the corner's MIM density and sidewall from the header (0.99287 at tt on the extracted network, where the schematic's four equal units give 1). This is the model's transfer gain.
2. The trim bench's own search (benches/trim.sp), at the corner: the best code, and the signed offset per cycle of its window, which over Cs/Ci is the model's input-referred offset.
3. A block run of the core and the comparator (10 us: 1.5 in power-down, then 8.5 cycles): Ci is charged to +-0.2 V in two cycles through the straight input and then leaks for five with the input and the feedback grounded, at the searched code; p is the least-squares slope of y[n+1] - offset against y[n], leaving out the step after the charge. In the same run the comparator decides on inputs of its own (a copy of pavleak whose comparator inputs are two ports, so that every device keeps its place and its mismatch draw), searched by halves over +-16 mV at each strobe; the threshold is midway between the highest input decided 0 and the lowest decided 1.
4. The count run, with the sequencer through d_cosim, from power-down: with the feedback zeroed, four cycles charge Ci through the input to the level that phase I reaches at this p and CHARGE (the least CHARGE whose phase I leaves the start below a quarter of the test level), the input steps to the 1.2 mV test level, and TEST_START with CHARGE = 0 enters phase II directly. The sequencer counts until the bit changes. Every state is read at the settled end of phi2, 20 ns before the CLK edge of its strobe, since the outputs dip by about 12 % at the strobe (failure note on the count bench's state read).

The model then runs phase II (CHARGE = 0) from the state read before the first phase II strobe, with p, the offset, the threshold and Cs/Ci from steps 1 to 3. k_error is |K on transistors - K of the model|. The bench also fits the transfer gain from the counted discharge steps of the count run and fails when it lies more than 2 % from Cs/Ci, which a state read on the dip at the strobe (12 % low) would not pass (tests/test_kcount.py). A run fails when phase II does not end, when bit 0 has the wrong sign for POL, when the threshold search never saw both decisions or saw them overlap by more than half a test level, when the leak run did not hold its state, when the phase I level at the searched offset lies outside the 0.4 V linear range, or when any deck reports an ngspice error.

### Mismatch draws

Separate ngspice runs of one command see the same mismatch draw for an instance only while the text before that instance is the same, because the header sets one `.option seed` and each device draws in netlist order. We checked this with the comparator's offset deck at tt, sample 1. The same deck run twice gave 2.75008 mV both times. With a second comparator instance placed before the measured one it gave -4.24995 mV, and with one placed after it 2.7501 mV. The trim, block and count decks share the header, the netlist and the cells before the modulator, and the block run's comparator copy keeps every instance in its place, so that all three see one draw (checked only as above, on the comparator's offset deck); a trim deck with other text before the modulator drew another sample once (failure note "Count bench under mismatch: the trim code belongs to another draw").

### Results

From the CI run of commit 639e666 on 2026-12-25 (`signoff run signoff/pavleak.toml` inside `.ci/run`), nominal devices, positive polarity, the extracted bias, OTA, CMFB and switched-capacitor network with the trim, comparator, clock generator and drivers as schematics. Every figure below is printed by the bench's run at that corner.

| Figure | tt | slow | slow_cold | fast |
|---|---|---|---|---|
| Cs/Ci from the netlist | 0.99287 | 0.99351 | 0.99351 | 0.99210 |
| trim code, residual | 256, 9.81 uV | 256, 29.74 uV | 256, 5.39 uV | 256, 6.50 uV |
| input-referred offset | -9.88 uV | -29.93 uV | -5.42 uV | -6.55 uV |
| p from the block run | 0.9996275 | 0.9993640 | 0.9996384 | 0.9997611 |
| comparator threshold (search step 0.125 mV) | -0.1875 mV | -0.1875 mV | -0.0625 mV | -0.1875 mV |
| CHARGE | 3 | 3 | 3 | 4 |
| phase I level of the model | 72.89 mV | 11.24 mV | 87.33 mV | 127.91 mV |
| charged state on transistors | 72.23 mV | 11.04 mV | 86.62 mV | 126.72 mV |
| discharge gain against Cs/Ci | 0.99058 (-0.23 %) | 0.98814 (-0.54 %) | 0.99061 (-0.29 %) | 0.99279 (+0.07 %) |
| K on transistors | 60 | 9 | 72 | 105 |
| K of the model | 60 | 10 | 72 | 105 |
| k_error (at most 3) | 0 | 1 | 0 | 0 |
| CPU time of the command (trim, block, count) | 1125 s (217, 106, 802) | 477 s (208, 90, 179) | 1254 s (218, 97, 938) | 1687 s (224, 109, 1353) |

At slow the nominal trim leaves 29.7 uV a cycle at its best code (the trim's step at the mid-code carry, runs/trim_step.md). Over phase I the offset pulls the state towards vos/(1 - p) = -47 mV, against the test level's 58 mV at that p, so phase I charges only to 11 mV and K is 9 there.

#### The first count bench

Each corner was run once on the schematic with `signoff sim signoff/pavleak.toml kcount --corner CORNER --out build/sim/NAME -j 1` on 2026-12-24, nominal devices, positive polarity, the trim code from the bench's own search, with the bench as it stood before it took its parameters from block runs (p and the offset from two leak transients, the threshold and the gain from tracking strobes of the count run). Every figure below is printed by that run.

| Figure | tt | slow | slow_cold | fast |
|---|---|---|---|---|
| trim code, residual | 256, 14.9 uV | 256, 21.2 uV | 256, 10.9 uV | 256, 11.0 uV |
| p | 0.99961 | 0.99934 | 0.99967 | 0.99959 |
| offset per cycle | -14.4 uV | -20.1 uV | -10.4 uV | -11.0 uV |
| comparator threshold | -0.194 mV | -0.031 mV | 0.011 mV | -0.182 mV |
| gap between the decisions | 0.077 mV | -0.287 mV | -0.086 mV | 0.020 mV |
| transfer gain | 0.910 | 0.916 | 0.975 | 0.919 |
| phase I level of the model | 57.9 mV | 25.5 mV | 82.5 mV | 64.2 mV |
| charged state on transistors | 52.5 mV | 23.2 mV | 80.6 mV | 58.6 mV |
| K on transistors | 47 | 21 | 67 | 52 |
| K of the model | 48 | 21 | 68 | 53 |
| K of the model at zero threshold | 47 | 21 | 68 | 53 |
| k_error (at most 3) | 1 | 0 | 1 | 1 |
| CPU time of the command | 1258 s | 940 s | 1449 s | 1422 s |

A negative gap means that the highest state decided 0 lies above the lowest decided 1, so the threshold is sharp only to that width. The operating points in power-down converged by gmin stepping at slow_cold and fast. At slow the two leak decks needed source stepping, and at tt the leak and count decks converged only by ngspice's transient fallback, as FC8 of the Design review of the first cut describes for the other whole-modulator benches. Every deck holds PD high for the first 2.5 us, so a start from the fallback has that long in power-down before release.

A row on mismatch samples in CI would cost four such commands, each above 15 minutes of CPU, so the mismatch runs are kept outside CI and recorded with the count bench's runs.

Four mismatch samples at tt were run outside CI on 2026-12-24 (`--samples 4`). Sample 2 met the row with k_error 2. In the other three the trim code of the trim deck left 306 to 932 uV per cycle, so phase I would leave the linear range, and those runs were stopped or refused. The cause is the trim deck's own mismatch draw (failure note "Count bench under mismatch: the trim code belongs to another draw"), and the record is in the count bench's runs.

### Negative polarity on the first bench

One negative-polarity phase II was run on the schematic at tt (`make kcount-negative`, which is
`signoff sim signoff/pavleak.toml kcount_negative --corner tt`) on 2026-12-23, with the count bench as it stood
before phase I was sized to the leak (the model's charged state then came from CHARGE = 1). The trim search of
that run chose code 256, with 14.9 uV left.

| Figure | Value |
|---|---|
| p from the leak transient | 0.9995130 |
| input-referred offset from the leak transient | -13.5 uV |
| charged state from the model, POL = 1 | -90.0 mV |
| FIRST on transistors | 0 (expected 0 for POL = 1) |
| K on transistors | 75 |
| K of the model from the same state | 75 |

The run discharged upwards and ended with DONE, so the crossed input of phase I and the signed test reference of
phase II (R1 of the design review) work together on transistors. A positive run at tt from the same bench
version, with the code set to 256 instead of searched, gave K = 34 on transistors against 35 for the model.
