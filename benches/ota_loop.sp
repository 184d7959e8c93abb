OTA differential loop gain in the integrating phase, Tian injection at the input gates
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
xota gp gn outp outn cmc trimp trimn ibias vcn vcp lo hi vdda 0 pavleak_ota
xcmfb outp outn cmc vcm vbcm lo hi hi lo lo hi hold vdda 0 pavleak_cmfb

* SC NETWORK IN PHI2
* E2V and E2RA closed, so Cs runs from VREFP (VREFN) to the virtual ground and Ci to the output.
xsc vcm vcm vrefp vrefn vcm xp xn outp outn
+ lo hi lo hi lo hi lo hi hi lo hi lo lo hi lo hi lo hi lo hi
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
* CMC is set by a bench servo that puts the output common mode at VCM in the operating point: CMC rising
* lowers the output common mode, so CMC = 0.7 V + 100 (Vocm - VCM) near VCM, bounded to 0.2 to 1.2 V by
* a tanh so that no Newton step of the operating point drives CMC beyond the rails. 1 Gohm into 1 F
* leaves it a DC level alone (its pole is near 0.2 nHz), so in the AC runs CMC stands still, and for a differential signal CMC
* is a virtual ground anyway. A bisection of operating points on CMC stopped at ss -40 C: the output common
* mode runs from rail to rail over about 0.3 V of CMC, so most points put the outputs on a rail, and several
* of them failed to converge.
bcm cmc_s 0 v = 0.7 + 0.5 * tanh(100 / 0.5 * ((v(outp) + v(outn)) / 2 - 0.55))
rcm cmc_s cmc 1e9
ccm cmc 0 1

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
  echo ota_loop: output common mode not solved
  quit 1
end
if preset_v > 0.1
  echo ota_loop: CMFB preset still asserted
  quit 1
end

* TWO INJECTIONS
alter vzp ac = 0.5
alter vzn ac = -0.5
ac dec 40 1k 1g
let tv = -(v(xp) - v(xn)) / (v(gp) - v(gn))
let tv_re = real(tv)
let tv_im = imag(tv)
alter vzp ac = 0
alter vzn ac = 0
alter izp ac = 0.5
alter izn ac = -0.5
ac dec 40 1k 1g

* LOOP GAIN
* Tv from the voltage run, Ti from the current run (currents flowing from the break into each side),
* then T = (Tv Ti - 1) / (Tv + Ti + 2).
let ib_diff = -(i(vzp) - i(vzn))
let ia_diff = (0.5 + i(vzp)) - (-0.5 + i(vzn))
let ti = ia_diff / ib_diff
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
