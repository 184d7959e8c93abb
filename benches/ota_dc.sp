OTA DC gain over the differential output range, trim at mid code
.param speed=1

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vcm vcm 0 0.55
ib vdda ibias 1u
rib ibias 0 10meg
vspeed speed_src 0 {speed*vddd}
rspeed speed_src speed 1k
vpd pd_src 0 0
rpd pd_src pd 1k
vpdb pdb_src 0 {vddd}
rpdb pdb_src pdb 1k

* TRIM AT CODE 256
vhi hi_src 0 {vddd}
rhi hi_src hi 1k
xtrim hi 0 0 0 0 0 0 0 0 trimp trimn itrim pd pdb vdda vddd 0 pavleak_trim

* BLOCKS
xbias ibias speed pd pdb vcm vcn vcp vbcm itrim vdda vddd 0 pavleak_bias
xota inp inn outp outn cmc trimp trimn ibias vcn vcp pd pdb vdda 0 pavleak_ota
* The SC CMFB has no DC operating point of its own, so CMC is held by a source. The bisection below
* sets it where the output common mode is at VCM, which is the CMFB's steady state.
vcmc cmc 0 0.7
* The differential input is applied to INP alone. Its common-mode share is far below a millivolt.
vinp inp_src 0 0.55
rinp inp_src inp 1k
vinn inn_src 0 0.55
rinn inn_src inn 1k

.control
set num_threads=1
setplot const
let cmc_points = 0
let vd = 0
let guess = 0.7
let root = 0
let yroot = 0
let found = 0
let tries = 0
let span = 0
let cmc_lo = 0
let cmc_hi = 0
let n = 0
let i = 0
let f = 0
let y = 0
let y_last = 0
let vd_last = 0
let gain = 0
let gain_min = 1e9
let gain_max = 0
let ystep = 0.04
let dy = 0
let ylimit = 0.4
let side = 0
let steps = 0
let pass = 0
let failures = 0
let cm_i = 0
let cm_next = 0
let cmc_step = 0
let cmc_end = 0
let vin_p = 0.55
let cmc_center = 0
let vbcm_center = 0
let y_center = 0

* COMMON-MODE SOLVE
* For the present input, CMC is swept across a bracket in 20 steps, the bracket shrinks to the step
* where the output common mode crosses VCM, and this repeats down to 20 uV, where the root is
* interpolated. CMC rising lowers the common mode. DC sweeps are used because each point continues
* from the last one, which op does not.
let span = 0.3
let guess = 0.7
let side = -1
let vd = 0
let steps = 0
let pass = 1

while pass > 0
  let vin_p = 0.55 + vd
  alter vinp dc = vin_p
  let cmc_lo = guess - span
  let cmc_hi = guess + span
  let tries = 0
  let found = 0
  while found < 2
    let cmc_step = (cmc_hi - cmc_lo) / 20
* The sweep runs half a step past the bracket, since rounding can drop its last point, and a crossing in
* the last interval was then missed.
    let cmc_end = cmc_hi + cmc_step / 2
    dc vcmc $&cmc_lo $&cmc_end $&cmc_step
    let cm = (v(outp) + v(outn)) / 2
    let diff = v(outp) - v(outn)
    let cmc_points = v(cmc)
    let n = length(cmc_points)
    let i = 0
    let found = 0
    while i < n - 1
      let cm_i = cm[i]
      let cm_next = cm[i + 1]
      if cm_i >= 0.55
        if cm_next < 0.55
          let found = 1
          let f = (cm_i - 0.55) / (cm_i - cm_next)
          let root = cmc_points[i] + f * (cmc_points[i + 1] - cmc_points[i])
          let yroot = diff[i] + f * (diff[i + 1] - diff[i])
          let cmc_lo = cmc_points[i]
          let cmc_hi = cmc_lo + cmc_step
          let i = n
        end
      end
      let i = i + 1
    end
    if found = 0
      let cmc_lo = cmc_lo - 2 * span
      let cmc_hi = cmc_hi + 2 * span
      let tries = tries + 1
      if tries > 3
        echo cm_solve_failed at vd = $&vd
        let failures = failures + 1
        let found = 2
      end
    else
      if cmc_step < 2e-5
        let found = 2
      end
    end
  end
  let guess = root
  let span = 0.002
  let y = yroot

* OUTWARD WALK
* The first point is the centre. Each later cmc_step aims at a 40 mV output change from the last
* incremental gain, and gain = output change / exact input cmc_step.
  if side < 0
    let cmc_center = root
    let vbcm_center = v(vbcm)[20]
    let y_center = y
    let side = 0
    let vd_last = 0
    let y_last = y
    let gain = 3000
    let vd = ystep / gain
  else
    let gain = (y - y_last) / (vd - vd_last)
    if abs(y + y_last) / 2 < ylimit + 0.001
      if gain < gain_min
        let gain_min = gain
      end
      if gain > gain_max
        let gain_max = gain
      end
    end
    let vd_last = vd
    let y_last = y
    let steps = steps + 1
    if abs(y) > ylimit + 0.005
      let side = side + 1
      let vd_last = 0
      let y_last = y_center
      let guess = cmc_center
      let gain = 3000
    end
    if steps > 60
      let side = 2
      let failures = failures + 1
    end
    if side > 1
      let pass = 0
    end
    if gain < 300
      let gain = 300
    end
    let dy = ystep
    if abs(y_last) + dy > ylimit + 0.01
      let dy = ylimit + 0.01 - abs(y_last)
    end
    if dy < 0.01
      let dy = 0.01
    end
    if side = 0
      let vd = vd_last + dy / gain
    else
      let vd = vd_last - dy / gain
    end
  end
end

if failures > 0
  echo ota_dc: $&failures common-mode solves failed
  quit 1
end
* A falling output is no gain at all, so it is printed as 0 dB rather than left out.
if gain_min < 1
  let gain_min = 1
end
let gain_min_db = 20 * log10(gain_min)
let gain_max_db = 20 * log10(gain_max)
let cmc_offset_mv = 1000 * (cmc_center - vbcm_center)
print gain_min_db gain_max_db cmc_offset_mv
.endc
.end
