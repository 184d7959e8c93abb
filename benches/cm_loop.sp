Common-mode loop gain through the SC CMFB in phi2, Tian injection at the CMC gate
.param speed=1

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

* BLOCKS
xbias ibias speed lo hi vcm vcn vcp vbcm itrim vdda vddd 0 pavleak_bias
xtrim hi lo lo lo lo lo lo lo lo trimp trimn itrim lo hi vdda vddd 0 pavleak_trim
xota xp xn outp outn cmo trimp trimn ibias vcn vcp lo hi vdda 0 pavleak_ota
xcmfb outp outn cmf vcm vbcm lo hi hi lo lo hi hold vdda 0 pavleak_cmfb

* SC NETWORK IN PHI2
* E2V and E2RA closed, so Cs runs from VREFP (VREFN) to the virtual ground and Ci to the output.
xsc vcm vcm vrefp vrefn vcm xp xn outp outn
+ lo hi lo hi lo hi lo hi hi lo hi lo lo hi lo hi lo hi lo hi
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
* The DC level comes from a bench servo that puts the output common mode at VCM in the operating point:
* CMC rising lowers the output common mode, so the level is 0.7 V + 100 (Vocm - VCM) near VCM, bounded to
* 0.2 to 1.2 V by a tanh so that no Newton step drives it beyond the rails. 1 Gohm into 1 F
* leaves it a DC level alone (its pole is near 0.2 nHz), so in the AC runs cmc_dc stands still, as a
* source would. A bisection of operating points on a source stopped at ss -40 C, as in ota_loop.
bcm cmc_s 0 v = 0.7 + 0.5 * tanh(100 / 0.5 * ((v(outp) + v(outn)) / 2 - 0.55))
rcm cmc_s cmc_dc 1e9
ccm cmc_dc 0 1

.control
set num_threads=1
setplot const
let cm_error_mv = 0
let preset_v = 0
let tv_re = 0
let tv_im = 0

* OPERATING POINT
op
let cm_error_mv = 1000 * ((v(outp) + v(outn)) / 2 - 0.55)
let preset_v = v(xcmfb.pre)
if abs(cm_error_mv) > 20
  echo cm_loop: output common mode not solved
  quit 1
end
if preset_v > 0.1
  echo cm_loop: CMFB preset still asserted
  quit 1
end

* TWO INJECTIONS
alter vz ac = 1
ac dec 40 1k 1g
let tv = -v(cmf) / v(cmo)
let tv_re = real(tv)
let tv_im = imag(tv)
alter vz ac = 0
alter iz ac = 1
ac dec 40 1k 1g

* LOOP GAIN
* Tv from the voltage run, Ti from the current run (currents flowing from the break into each side),
* then T = (Tv Ti - 1) / (Tv + Ti + 2).
let ib_side = -i(vz)
let ia_side = 1 + i(vz)
let ti = ia_side / ib_side
let tv = tv_re + j(tv_im)
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_deg find loop_deg when loop_db=0 fall=1
let pm_deg = 180 + phase_deg
let ugf_mhz = ugf_hz / 1e6
print pm_deg ugf_mhz
.endc
.end
