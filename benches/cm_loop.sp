Common-mode loop gain through the SC CMFB in both clock phases, Tian injection at the CMC gate
.param speed=1
.param phi1=0

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vcm vcm 0 0.55
vrefp vrefp 0 0.675
vrefn vrefn 0 0.425
ib vdda ibias 1u
rib ibias 0 10meg
vspeed speed_src 0 {speed*vddd}
rspeed speed_src speed 1k
vlo lo_src 0 0
rlo lo_src lo 1k
vhi hi_src 0 {vddd}
rhi hi_src hi 1k

* PHASE ENABLES
* ph1 is high in phi1 and ph2 in phi2. The control section sets phi1 and reloads the circuit between
* the phases, so each phase has its own operating point.
vph1 ph1_src 0 {phi1*vddd}
rph1 ph1_src ph1 1k
vph2 ph2_src 0 {(1-phi1)*vddd}
rph2 ph2_src ph2 1k

* BLOCKS
xbias ibias speed lo hi vcm vcn vcp vbcm itrim vdda vddd 0 pavleak_bias
xtrim hi lo lo lo lo lo lo lo lo trimp trimn itrim lo hi vdda vddd 0 pavleak_trim
xota xp xn outp outn cmo trimp trimn ibias vcn vcp lo hi vdda 0 pavleak_ota
xcmfb outp outn cmf vcm vbcm ph1 ph2 ph2 ph1 lo hi hold vdda 0 pavleak_cmfb

* SC NETWORK
* Normal conversion with BIT = 1. In phi1 E1R and E1S lay Cs between INP and VCM, off the OTA, and P1 lays
* the refresh caps across the outputs and CMC. In phi2 E2V and E2RA put Cs between VREFP (VREFN) and the
* virtual ground, and the sense caps alone couple the outputs to CMC.
xsc vcm vcm vrefp vrefn vcm xp xn outp outn
+ ph1 ph2 ph1 ph2 lo hi lo hi ph2 ph1 ph2 ph1 lo hi lo hi lo hi lo hi
+ lo hi vdda 0 pavleak_sc

* COMPARATOR INPUT LOAD
xcmp outp vss_cmp cap_cmim w=3.6u l=3.6u $ about 20 fF, the comparator input
xcmn outn vss_cmp cap_cmim w=3.6u l=3.6u
vss_cmp vss_cmp 0 0

* LOOP BREAK AT CMC
* Series source for the voltage injection and shunt source for the current injection, between the
* CMFB's CMC node and the gates of the folding sources.
vz cmo cmf dc 0 ac 0
iz 0 cmf dc 0 ac 0
* CMC floats on the sense caps, so 10 Mohm from a DC level sets it at the one that puts the output common
* mode at VCM. Against the CMC capacitance its corner is near 30 kHz, two decades below the crossover.
* 10 Mohm across each Ci sets the virtual grounds at the OTA's own operating point.
rcmc cmc_dc cmf 1e7
rdcp outp xn 1e7
rdcn outn xp 1e7

* COMMON-MODE SERVO
* Bench stimulus only, standing in for no block: it sets the DC level of CMC so that the output common mode
* sits at VCM in each phase's operating point. CMC rising lowers the output common mode, so the level is
* 0.7 V + 100 (Vocm - VCM) near VCM, bounded to 0.2 to 1.2 V by a tanh so that no Newton step drives it
* beyond the rails. 1 Gohm into 1 F puts its pole near 0.2 nHz, so cmc_dc stands still in the AC runs, as
* a source would. A bisection of operating points on a source stopped at ss -40 C, as in ota_loop.
bcm cmc_s 0 v = 0.7 + 0.5 * tanh(100 / 0.5 * ((v(outp) + v(outn)) / 2 - 0.55))
rcm cmc_s cmc_dc 1e9
ccm cmc_dc 0 1
* The servo's loop is hard for ngspice's operating point from zero: every point failed gmin stepping and most
* converged by source stepping, and at fast in slow mode the phi1 point fell to the transient op, which left
* the output common mode off VCM (the failure note on cm_loop's operating point). The outputs start at VCM.
.nodeset v(outp)=0.55 v(outn)=0.55
* With the reduced extraction of the leaves, the phi2 point at slow_cold in fast mode failed gmin stepping,
* source stepping and the transient op (CI run of 4811f97). The static enables leave some of the SC network's
* plates with every switch open, so those nodes have no DC path; a 1 Tohm shunt on every node gives them one
* (0.55 pA from a node at VCM), and that point then converged.
.option rshunt=1e12

.control
set num_threads=1
setplot const
let tv_re = 0
let tv_im = 0
let tv_ok = 0
let pm_phi1_deg = 0
let pm_phi2_deg = 0
let ugf_phi1_mhz = 0
let ugf_phi2_mhz = 0
let done_phi1 = 0
let done_phi2 = 0

* PHI2 OPERATING POINT
op
if abs(v(ph2) - v(vddd)) > 0.01
  echo cm_loop: phi2 enables not set
  quit 1
end
if abs(1000 * ((v(outp) + v(outn)) / 2 - 0.55)) > 20
  echo cm_loop: output common mode not solved in phi2
  quit 1
end
if v(xcmfb.pre) > 0.1
  echo cm_loop: CMFB preset still asserted in phi2
  quit 1
end

* PHI2 INJECTIONS
* Every plot is dropped first, so an AC run that fails leaves nothing for the next lines to read.
destroy all
alter vz ac = 1
ac dec 40 1k 1g
let tv = -v(cmf) / v(cmo)
let tv_re = real(tv)
let tv_im = imag(tv)
let tv_ok = vecmax(abs(v(cmo))) gt 0
alter vz ac = 0
alter iz ac = 1
ac dec 40 1k 1g

* PHI2 LOOP GAIN
* Tv from the voltage run, Ti from the current run (currents flowing from the break into each side),
* then T = (Tv Ti - 1) / (Tv + Ti + 2).
let ib_side = -i(vz)
let ia_side = 1 + i(vz)
let ti = ia_side / ib_side
let tv = tv_re + j(tv_im)
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf_phi2_hz when loop_db=0 fall=1
meas ac phase_phi2_deg find loop_deg when loop_db=0 fall=1
let pm_phi2_deg = 180 + phase_phi2_deg
let ugf_phi2_mhz = ugf_phi2_hz / 1e6
let done_phi2 = tv_ok * (ugf_phi2_hz gt 0) * (phase_phi2_deg lt 0)

* PHI1 OPERATING POINT
alterparam phi1=1
reset
destroy all
let tv_ok = 0
op
if abs(v(ph1) - v(vddd)) > 0.01
  echo cm_loop: phi1 enables not set
  quit 1
end
if abs(1000 * ((v(outp) + v(outn)) / 2 - 0.55)) > 20
  echo cm_loop: output common mode not solved in phi1
  quit 1
end
if v(xcmfb.pre) > 0.1
  echo cm_loop: CMFB preset still asserted in phi1
  quit 1
end

* PHI1 INJECTIONS
destroy all
alter vz ac = 1
ac dec 40 1k 1g
let tv = -v(cmf) / v(cmo)
let tv_re = real(tv)
let tv_im = imag(tv)
let tv_ok = vecmax(abs(v(cmo))) gt 0
alter vz ac = 0
alter iz ac = 1
ac dec 40 1k 1g

* PHI1 LOOP GAIN
let ib_side = -i(vz)
let ia_side = 1 + i(vz)
let ti = ia_side / ib_side
let tv = tv_re + j(tv_im)
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf_phi1_hz when loop_db=0 fall=1
meas ac phase_phi1_deg find loop_deg when loop_db=0 fall=1
let pm_phi1_deg = 180 + phase_phi1_deg
let ugf_phi1_mhz = ugf_phi1_hz / 1e6
let done_phi1 = tv_ok * (ugf_phi1_hz gt 0) * (phase_phi1_deg lt 0)

* WORSE PHASE
* A phase whose runs or measures failed keeps its flag at 0 and stops the deck, so the other phase's
* figure never stands in for it.
setplot const
if done_phi2 = 0
  echo cm_loop: loop gain not measured in phi2
  quit 1
end
if done_phi1 = 0
  echo cm_loop: loop gain not measured in phi1
  quit 1
end
let pm_deg = pm_phi2_deg
if pm_phi1_deg < pm_phi2_deg
  let pm_deg = pm_phi1_deg
end
print pm_deg pm_phi1_deg pm_phi2_deg ugf_phi1_mhz ugf_phi2_mhz
.endc
.end
