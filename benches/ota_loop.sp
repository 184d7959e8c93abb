OTA differential loop gain in both clock phases, Tian injection at the input gates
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
xota gp gn outp outn cmc trimp trimn ibias vcn vcp lo hi vdda 0 pavleak_ota
xcmfb outp outn cmc vcm vbcm ph1 ph2 ph2 ph1 lo hi hold vdda 0 pavleak_cmfb

* SC NETWORK
* Normal conversion with BIT = 1. In phi1 E1R and E1S lay Cs between INP and VCM, off the OTA, so Ci is
* the only feedback, and P1 lays the CMFB's refresh caps across the outputs and CMC. In phi2 E2V and E2RA
* put Cs between VREFP (VREFN) and the virtual ground.
xsc vcm vcm vrefp vrefn vcm xp xn outp outn
+ ph1 ph2 ph1 ph2 lo hi lo hi ph2 ph1 ph2 ph1 lo hi lo hi lo hi lo hi
+ lo hi vdda 0 pavleak_sc

* COMPARATOR INPUT LOAD
xcmp outp vss_cmp cap_cmim w=3.6u l=3.6u $ about 20 fF, the comparator input
xcmn outn vss_cmp cap_cmim w=3.6u l=3.6u
vss_cmp vss_cmp 0 0

* LOOP BREAK AT THE GATES
* Series sources carry the voltage injection and shunt sources the current injection.
vzp gp xp dc 0 ac 0
vzn gn xn dc 0 ac 0
izp 0 xp dc 0 ac 0
izn 0 xn dc 0 ac 0
* The virtual grounds float on capacitors, so 100 Mohm across each Ci sets their DC level at the
* OTA's own operating point. Its pole sits near 1.6 kHz, far below the crossover.
rdcp outp xn 1e8
rdcn outn xp 1e8

* COMMON-MODE SERVO
* Bench stimulus only, standing in for no block: it sets CMC so that the output common mode sits at VCM in
* each phase's operating point. CMC rising lowers the output common mode, so CMC = 0.7 V + 100 (Vocm - VCM)
* near VCM, bounded to 0.2 to 1.2 V by a tanh so that no Newton step drives CMC beyond the rails. 1 Gohm
* into 1 F puts its pole near 0.2 nHz, so CMC stands still in the AC runs, and for a differential signal
* CMC is a virtual ground anyway. A bisection of operating points on CMC stopped at ss -40 C, where most
* points put the outputs on a rail.
bcm cmc_s 0 v = 0.7 + 0.5 * tanh(100 / 0.5 * ((v(outp) + v(outn)) / 2 - 0.55))
rcm cmc_s cmc 1e9
ccm cmc 0 1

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
  echo ota_loop: phi2 enables not set
  quit 1
end
if abs(1000 * ((v(outp) + v(outn)) / 2 - 0.55)) > 20
  echo ota_loop: output common mode not solved in phi2
  quit 1
end
if v(xcmfb.pre) > 0.1
  echo ota_loop: CMFB preset still asserted in phi2
  quit 1
end

* PHI2 INJECTIONS
* Every plot is dropped first, so an AC run that fails leaves nothing for the next lines to read.
destroy all
alter vzp ac = 0.5
alter vzn ac = -0.5
ac dec 40 1k 1g
let tv = -(v(xp) - v(xn)) / (v(gp) - v(gn))
let tv_re = real(tv)
let tv_im = imag(tv)
let tv_ok = vecmax(abs(v(gp) - v(gn))) gt 0
alter vzp ac = 0
alter vzn ac = 0
alter izp ac = 0.5
alter izn ac = -0.5
ac dec 40 1k 1g

* PHI2 LOOP GAIN
* Tv from the voltage run, Ti from the current run (currents flowing from the break into each side),
* then T = (Tv Ti - 1) / (Tv + Ti + 2).
let ib_diff = -(i(vzp) - i(vzn))
let ia_diff = (0.5 + i(vzp)) - (-0.5 + i(vzn))
let ti = ia_diff / ib_diff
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
  echo ota_loop: phi1 enables not set
  quit 1
end
if abs(1000 * ((v(outp) + v(outn)) / 2 - 0.55)) > 20
  echo ota_loop: output common mode not solved in phi1
  quit 1
end
if v(xcmfb.pre) > 0.1
  echo ota_loop: CMFB preset still asserted in phi1
  quit 1
end

* PHI1 INJECTIONS
destroy all
alter vzp ac = 0.5
alter vzn ac = -0.5
ac dec 40 1k 1g
let tv = -(v(xp) - v(xn)) / (v(gp) - v(gn))
let tv_re = real(tv)
let tv_im = imag(tv)
let tv_ok = vecmax(abs(v(gp) - v(gn))) gt 0
alter vzp ac = 0
alter vzn ac = 0
alter izp ac = 0.5
alter izn ac = -0.5
ac dec 40 1k 1g

* PHI1 LOOP GAIN
let ib_diff = -(i(vzp) - i(vzn))
let ia_diff = (0.5 + i(vzp)) - (-0.5 + i(vzn))
let ti = ia_diff / ib_diff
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
  echo ota_loop: loop gain not measured in phi2
  quit 1
end
if done_phi1 = 0
  echo ota_loop: loop gain not measured in phi1
  quit 1
end
let pm_deg = pm_phi2_deg
if pm_phi1_deg < pm_phi2_deg
  let pm_deg = pm_phi1_deg
end
print pm_deg pm_phi1_deg pm_phi2_deg ugf_phi1_mhz ugf_phi2_mhz
.endc
.end
