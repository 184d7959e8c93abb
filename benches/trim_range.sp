Trim range, first deck: the folding-node levels and input-referred volts per amp of the OTA at code 256, both speeds
* benches/trim_range.py runs this deck, then benches/trim_codes.sp with what it prints.
.param speed=1

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vcm vcm 0 0.55
ib vdda ibias 1u
rib ibias 0 10meg
vspeed speed_src 0 {speed*vddd}
rspeed speed_src speed 1k
vlo lo_src 0 0
rlo lo_src lo 1k
vhi hi_src 0 {vddd}
rhi hi_src hi 1k

* OTA AT CODE 256
* This copy gives the operating point of the folding nodes and the pair's transconductance.
xbias ibias speed lo hi vcm vcn vcp vbcm itrim vdda vddd 0 pavleak_bias
xtrim hi lo lo lo lo lo lo lo lo trimp trimn itrim lo hi vdda vddd 0 pavleak_trim
xota inp inn outp outn cmc trimp trimn ibias vcn vcp lo hi vdda 0 pavleak_ota
vcmc cmc 0 0.7
vinp inp_src 0 dc 0.55 ac 0
rinp inp_src inp 1k
vinn inn_src 0 0.55
rinn inn_src inn 1k
* Bench stimulus only: a differential test current into the folding nodes, as the trim's would be.
itp trimp 0 dc 0 ac 0
itn 0 trimn dc 0 ac 0

.control
set num_threads=1
setplot const
let cmc_points = 0
let round = 0
let cmc_lo = 0
let cmc_hi = 0
let cmc_step = 0
let cmc_end = 0
let root = 0.7
let found = 0
let tries = 0
let n = 0
let i = 0
let f = 0
let cm_i = 0
let cm_next = 0
let span = 0.3
let guess = 0.7
let fold_p = 0
let fold_n = 0
let yv_re = 0
let volts_per_amp = 0
let failures = 0

while round < 2
  if round = 0
    alterparam speed = 0
  else
    alterparam speed = 1
  end
  reset

* COMMON-MODE SOLVE
* As in ota_dc: CMC is swept, the bracket shrinks to where the output common mode crosses VCM.
  let cmc_lo = 0.2
  let cmc_hi = 1.3
  let found = 0
  let tries = 0
  while found < 2
    let cmc_step = (cmc_hi - cmc_lo) / 20
* The sweep runs half a step past the bracket, since rounding can drop its last point, and a crossing in
* the last interval was then missed.
    let cmc_end = cmc_hi + cmc_step / 2
    dc vcmc $&cmc_lo $&cmc_end $&cmc_step
    let cm = (v(outp) + v(outn)) / 2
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
          let cmc_lo = cmc_points[i]
          let cmc_hi = cmc_lo + cmc_step
          let i = n
        end
      end
      let i = i + 1
    end
    if found = 0
      echo trim_range: output common mode never crosses VCM
      quit 1
    end
    if cmc_step < 2e-5
      let found = 2
    end
  end
  alter vcmc dc = root
  op
  let fold_p = v(trimp)
  let fold_n = v(trimn)

* INPUT-REFERRED VOLTS PER AMP
* The ratio of the output's response to the test current and to the input, at 10 Hz.
  alter vinp ac = 1
  ac lin 1 10 10
  let yv_re = real(v(outp) - v(outn))
  alter vinp ac = 0
  alter itp ac = 0.5
  alter itn ac = 0.5
  ac lin 1 10 10
  let volts_per_amp = real(v(outp) - v(outn)) / yv_re
  alter itp ac = 0
  alter itn ac = 0
  print fold_p fold_n volts_per_amp
  let round = round + 1
end

.endc
.end
