# pavleak datasheet

pavleak is a fully differential, single-bit, first-order switched-capacitor delta-sigma modulator in IHP
SG13G2. Its integrator uses Cs = Ci = 1 pF (four cap_cmim units of 250 fF each side) around a folded-cascode
OTA with an NMOS input pair, switched-capacitor common-mode feedback and a 9-bit current trim of the offset. A
StrongARM latch with an SR latch decides at the start of phi1, and a non-overlapping clock generator drives the
bottom-plate switches through a decoder that also carries the two test multiplexers. The bias is an NMOS mirror
of the 1 uA IBIAS current, scaled 5:1 by SPEED and gated off in power-down.

Every figure in this note comes from ngspice with the kit's models on the extracted bias, OTA, CMFB and
switched-capacitor network (drawn layouts, Magic, capacitance only, parallel fingers merged) with the trim, comparator, clock generator
and drivers as schematics, unless it says that it comes from the model or from schematics.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDDA, VDDD | supply | 1.08 to 1.32 V | analog and digital supplies |
| VSS | supply | 0 V | ground |
| INP, INN | in | VCM +- 0.25 V | differential input, also the test level in the leakage test |
| VREFP, VREFN | in | VCM +- 0.125 V | DAC references; full scale FS = VREFP - VREFN = 0.25 V |
| VCM | in | 0.55 V | analog ground, OTA input and output common mode |
| IBIAS | in | 1 uA into the pin, from a source whose compliance is at most VDDA | bias current from the PMU |
| CLK | in | VDDD | 1 MHz (SPEED = 1) or 125 kHz (SPEED = 0), high is phi1 |
| SPEED | in | VDDD | 1 fast, 0 slow (bias / 5) |
| PD | in | VDDD | 1 power-down: integrator reset, bias off, CMFB preset, clock gated |
| TRIM8..TRIM0 | in | VDDD | static offset trim, offset binary, 256 is zero |
| SEL_IN1, SEL_IN0 | in | VDDD | input mux in phi1: 00 straight, 01 crossed, 10 grounded |
| SEL_REF1, SEL_REF0 | in | VDDD | DAC mux in phi2: 00 VREFP/VREFN signed by BIT, 01 VCM, 10 INP/INN signed by BIT |
| DOUT | out | VDDD | modulator bit, valid from the strobe at the start of phi1 to the next strobe |

A code may move on the CLK edge that starts the half period of the phase that uses it (SEL_IN on the rising
edge, SEL_REF on the falling one) or inside the other half period, but not within 10 ns after the edge that
ends that half period: the clock generator opens each phase at least a non-overlap gap (3 ns) after its CLK
edge and closes it a few ns after the opposite edge. The sequencer (rtl/pavleak_seq.sv) drives both in the
leakage test, each from a flip-flop on the edge that starts its phase's half period, and its ports and cycle
numbering are in the leakage test note.

## Operation

A conversion starts from the integrator reset that power-down applies. The mean of N bits reads as
v = (2 n1 / N - 1) FS, where n1 is the count of ones. In phi1 the left plate of each Cs takes the input-mux
output and its right plate sits at VCM; the right plate opens first. In phi2 the left plate takes the DAC-mux
output and the right plate joins the virtual ground, which gives y[n+1] = p y[n] + (Cs/Ci)(x[n] - d[n]).

**Power-down and start.** In PD the integrator is reset, both plates of each Cs and the refresh caps sit at
their working levels, the OTA's folding nodes at VDDA, and the CMFB is preset with the outputs at VCM. The IP
draws no current from IBIAS in PD: nothing shunts the pin, which rises to the PMU source's compliance, so the
PMU may leave its source on (its other terms are in the table below). After PD falls, the CMFB
preset holds for 0.37 us (ff 1.32 V -40 C) to 0.75 us (ss 1.08 V -40 C); the phases start at the first CLK rise that follows a CLK
low with the preset off, always with a whole phi1, and the first decision is taken there. A release on a
falling edge thus gives the first decision 0.5 or 1.5 us later, a release on a rising edge 1.0 us later. The
sequencer counts CLK from the release, so by this rule (not simulated with the sequencer) a leakage test
should start two or more cycles after PD falls, or its first charging cycle finds the phases still stopped.

**What the IP needs from the PMU.** The bias benches feed IBIAS from a model of the PMU's output on its own
supply, which the benches hold at VDDA: 1 uA that falls smoothly to zero within a few tenths of a volt of that
supply (the rig in benches/rig.inc), and the wake figures hold for a PMU that meets the same terms.

| Item | Requirement | Why |
|---|---|---|
| Current | 1 uA sourced into IBIAS, within 1 % 0.1 us after PD falls | the bias lines follow it |
| Compliance | at most VDDA (a PMU source on VDDA or a lower supply) | in PD the IP draws nothing and the pin rises to the compliance |
| Capacitance on the IBIAS net outside the IP | at most 1.5 pF, PMU output, pad and route together | see below |
| VCM | up in PD | the CMFB preset and the replica take their level from it |

At release the IP's mirror diode discharges the pin from the PMU's compliance to its working level (0.25 V at
tt) within 50 ns and then settles with the net's capacitance over the diode's gm, a time constant of 0.12 us
with 1.5 pF. With 1 pF more (2.5 pF) the mirror gate stood 4.2 mV instead of 1.1 mV above its final level
when the CMFB preset ended, the common mode was 13.8 mV off VCM at the decision 1.5 us after a release on a
falling edge, and the first valid decision moved from 1.5 to 2.5 us (wake at tt, the failure note on the
rig's PMU node; run with a PMOS mirror as the PMU's output, which the rig no longer uses, see that note). The rig
carries 0.5 pF of the PMU's output and 1 pF of the IP's side on the one net.

**Burst count.** The burst counter (rtl/pavleak_burst.sv) counts the ones of DOUT over 128 cycles, sampled
on the falling edges as the sequencer samples them, and then holds the count with VALID asserted. A burst
starts at the release of PD or RST_N, with the bit strobed on the first CLK rise after the release, or with
the bit of the falling edge that takes a rising START. A START inside a burst restarts the burst from that
bit, and a START held high is one start. PD clears SUM and VALID and gates the counter's clock off.

| Port | Direction | Function |
|---|---|---|
| CLK, RST_N, PD | in | as for the sequencer |
| START | in | rising edge starts a burst, taken on the falling edge |
| DOUT | in | modulator bit |
| SUM[7:0] | out | ones counted so far, 0 to 128, final while VALID is high |
| VALID | out | burst complete |

A release of PD on a rising edge lines the burst up with the first decision by the rule above. After a
release on a falling edge the phases may start a cycle late in fast mode, and the counter then takes DOUT's
power-down low as its first bit (not simulated with the circuit), so PD should be released on a rising edge,
or START raised two or more cycles after PD falls.

**Logic timing.** The sequencer and the burst counter, under one top (rtl/pavleak_logic.sv, with the burst
counter's START on its own pin BURST_START), go through the kit's OpenROAD flow (`make flow`) against a 20 ns
clock, 50 times faster than the modulator's, with a 5 % derate. In the CI run of commit 31edfc9 the worst
setup slack at the slow corner was 3.93 ns, the worst hold slack at the fast corner 0.110 ns (the state
register to SEL_REF), and detailed routing left no violation. The cells of the flow's netlist are not yet in the
power-down bench.

The leakage test uses the same capacitors, OTA and comparator. The tester trims the offset first, runs phase I
and phase II at both polarities with a 1.2 mV test level, and hands the counts to the solver
(`make solve KP=.. KN=..`).

## Performance

Figures from the CI run of commit 31edfc9 on 2026-12-27 (`signoff run signoff/pavleak.toml` inside `.ci/run`)
at the CI corners (tt; ss 1.08 V 105 C; ss 1.08 V -40 C; ff 1.32 V -40 C); the typical column is the tt value of
the same run. They are from the extracted bias, OTA, CMFB and switched-capacitor network, with parallel fingers
merged (the layout note, Extraction), and the trim, comparator, clock generator and drivers as schematics (that
configuration simulates the trim as a schematic). Crossings beyond these corners are in the crossings note
(doc/crossings.md), from schematics. The README's table lists every row with its limit and status.

| Quantity | Typical | Worst | Worst at |
|---|---|---|---|
| OTA DC gain over +-0.4 V, fast mode | 67.7 dB | 60.7 to 72.3 dB | slow and fast |
| Differential loop phase margin, fast mode, worse of phi1 and phi2 | 66.4 deg (phi1; 80.0 in phi2) | 63.3 deg | fast, phi1 |
| Common-mode loop phase margin, fast mode, worse of phi1 and phi2 | 71.7 deg (phi1; 82.8 in phi2) | 70.9 deg | slow, phi1 |
| Integrator settling to 0.1 %, 0.375 V step | 335.4 ns | 368.7 ns | ss 1.08 V 105 C |
| Trim range, each direction (trim schematic) | 9.74 mV | 7.27 mV | slow_cold |
| Largest trim step, 8 samples (trim schematic) | | 109.0 uV (over the 50 uV row) | tt, sample 6 |
| Residual offset at the best code, 8 samples (trim schematic) | 21.9 uV (worst of 8 at tt) | 30.26 uV (over the 30 uV row), runs/offset_trimmed.md run 13 | ss 1.08 V 105 C, sample 4 |
| Residual offset at the best code at ff 1.32 V 105 C, 8 samples (trim schematic) | | 40.52 uV (over the 30 uV row; 1 of 8 over) | ff 1.32 V 105 C, sample 8 |
| Comparator offset sigma | 3.40 mV | | tt, 16 samples |
| 128-bit mean error at -0.5, 0, +0.5 FS | 0 %FS | 0 %FS | every corner |
| 128-bit mean with the integrator's residue | 0.030 %FS | 0.050 %FS | ss 1.08 V 105 C, +0.5 FS |
| VDDA current, fast mode, converting | 21.0 uA | | tt |
| Power-down current, every pin, CLK running | | 299.7 nA at trim code 511; code 511 was the worst of all 512 codes, and at split supplies 365.0 and 294.2 nA the worst of codes 255, 256 and 511, on commit 31a4743 (runs/ipd_codes.md) | ff 105 C, code 511 |
| Wake to the first valid decision, fast mode | 1.52 us (falling edge), 2.02 us (rising edge) | 2.02 us at the CI corners; 4.01 us at ff 1.08 V 105 C, outside them (below) | tt, ss 1.08 V 105 C and -40 C, rising edge; ff 1.08 V 105 C, rising edge |
| Discharge count against the model (kcount) | 1 count (K = 67 against 68) | 1 count | tt; 0 at the other corners (K = 37, 73 and 107) |

The output common mode settles within 2.1 mV of VCM at every corner (the wake bench's cm_static_mv). The wake
row is met at ff -40 C on both edges and on every falling-edge release, and on the rising-edge releases at the
other CI corners the trim reference's gate lines set it (runs/wake_fast.md). It is missed at ff 105 C too, at both supplies and on both
edges, by more than at the CI corners, and there the output common mode sets the time: 2.51 and 3.01 us at
1.32 V, 3.51 and 4.01 us at 1.08 V, for a release on a falling and on a rising edge (the crossings note, commit
31a4743). Each bias line's 1 % window, which the wake bench prints from a 1 % step of the
PMU's current at the corner, runs from 0.36 mV (NB at ff) to 1.13 mV (VCP at ss 105 C) of gate voltage. At the
comparator's strobe the outputs read 0.878 of the integrator's state, since the CMFB's refresh caps join them
with phi1 (the failure note on the count bench's state read); a single-bit decision does not feel it. Noise is
not simulated: ngspice's transient is noiseless, and the kT/C estimate of the plan (4kT/Cs, 129 uV per cycle
differentially with Cs = 1 pF) is not yet in the model.

## Blocks

| Block | MOS devices, kit cells counted by their transistors | Job |
|---|---|---|
| pavleak_bias | 25 | IBIAS mirror, 5:1 speed ratio, VBCM replica, PD gating |
| pavleak_ota | 17 | folded cascode, 13 uA in fast mode |
| pavleak_cmfb | 44 | switched-capacitor CMFB with power-down preset |
| pavleak_trim | 124 | 9-bit offset-binary current trim, thermometer-coded upper bits, decode supply cut in power-down |
| pavleak_sc | 46 | capacitors, bottom-plate switches, Ci reset, input and DAC/test muxes |
| pavleak_comp | 31 | StrongARM latch, SR latch, DOUT buffer, output inverters cut in power-down |
| pavleak_clkgen | 56 | start latch, non-overlapping phases, strobe, clock gate |
| pavleak_drive | 126 | switch enables and complements from phases, BIT and the mux codes |

The device sizes and the reason for each are beside the devices in cells/. `make sizing` rewrites the sized
widths of the bias, OTA, CMFB and trim from gm/ID tables of sg13_lv (plot below, generated by sizing/plot.py).

![gm/ID tables](sizing.png)

## Layout

The bias, OTA, CMFB, trim and switched-capacitor network are drawn as leaf cells (`make gds`, gdstk with the
kit's PCells); the comparator, clock generator and drivers are not drawn yet. The arrangement of each
matched group, the leaf sizes and the largest couplings are in the layout note (doc/layout.md).

![Drawn leaves](core_layout.png)

| Cell | Size | Area |
|---|---|---|
| pavleak_bias | 63.0 x 73.6 um | 4,637 um2 |
| pavleak_ota | 50.8 x 61.8 um | 3,142 um2 |
| pavleak_cmfb | 48.6 x 73.6 um | 3,577 um2 |
| pavleak_sc | 122.4 x 129.4 um | 15,835 um2 |
| pavleak_trim | 230.4 x 292.8 um | 67,458 um2 |

Areas from `signoff run signoff/core.toml` on commit 61509a4, which found DRC clean, LVS matched and each
leaf's row met on its extracted netlist.
