Trim range and largest step between adjacent codes, input-referred, both speeds
.param speed=1

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vcm vcm 0 0.55
ib vdda ibias 1u
rib ibias 0 10meg
ib2 vdda ibias2 1u
rib2 ibias2 0 10meg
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

* TRIM UNDER TEST
* A second bias and trim drive sources held at the folding-node levels of the copy above. The trim
* current enters the same nodes as the pair's drain currents, so its input-referred value is the
* differential current over the pair's transconductance at that operating point.
xbias2 ibias2 speed lo hi vcm vcn2 vcp2 vbcm2 itrim2 vdda vddd 0 pavleak_bias
vt8 t8_src 0 0
vt7 t7_src 0 0
vt6 t6_src 0 0
vt5 t5_src 0 0
vt4 t4_src 0 0
vt3 t3_src 0 0
vt2 t2_src 0 0
vt1 t1_src 0 0
vt0 t0_src 0 0
rt8 t8_src t8 1k
rt7 t7_src t7 1k
rt6 t6_src t6 1k
rt5 t5_src t5 1k
rt4 t4_src t4 1k
rt3 t3_src t3 1k
rt2 t2_src t2 1k
rt1 t1_src t1 1k
rt0 t0_src t0 1k
xtrim2 t8 t7 t6 t5 t4 t3 t2 t1 t0 fp fn itrim2 lo hi vdda vddd 0 pavleak_trim
vfp fp 0 1.0
vfn fn 0 1.0

.control
set num_threads=1
setplot const
let cmc_points = 0
let level = 1
compose codes values 0 256 511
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
let code = 0
let b = 0
let bit = 0
let b_level = 0
let current = 0
let current_mid = 0
let current_last = 0
let veq = 0
let veq_last = 0
let veq_low = 0
let veq_high = 0
let range_min = 1
let step = 0
let step_max = 0
let failures = 0
let busy = 0
let k = 0
let pair = 0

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
  let level = v(vddd)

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
  alter vfp dc = fold_p
  alter vfn dc = fold_n

* CODE SWEEP
* Codes 0, 256 and 511, then every code below a multiple of 16 and the one above it, which
* takes in every carry of TRIM4 and up.
  let k = 0
  let busy = 1
  while busy > 0
    if k < 3
      let code = codes[k]
    else
      let pair = floor((k - 3) / 2)
      let code = 16 * (pair + 1) - 1 + (k - 3) - 2 * pair
    end
    let b = 8
    while b >= 0
      let bit = floor(code / 2^b) - 2 * floor(code / 2^(b + 1))
      let b_level = bit * level
      if b = 8
        alter vt8 dc = b_level
      end
      if b = 7
        alter vt7 dc = b_level
      end
      if b = 6
        alter vt6 dc = b_level
      end
      if b = 5
        alter vt5 dc = b_level
      end
      if b = 4
        alter vt4 dc = b_level
      end
      if b = 3
        alter vt3 dc = b_level
      end
      if b = 2
        alter vt2 dc = b_level
      end
      if b = 1
        alter vt1 dc = b_level
      end
      if b = 0
        alter vt0 dc = b_level
      end
      let b = b - 1
    end
    op
* The trim sinks from both sources, so each source current is negative. A higher code sinks more
* from FP, the INP side.
    let current = i(vfn) - i(vfp)
    if k = 1
      let current_mid = current
    end
    let veq = (current - current_mid) * volts_per_amp
    if k = 0
      let veq_low = current
    end
    if k = 2
      let veq_high = current
    end
    if k > 3
      if k - 2 * floor(k / 2) = 0
        let step = abs(current - current_last) * volts_per_amp
        if step > step_max
          let step_max = step
        end
      end
    end
    let current_last = current
    let k = k + 1
    if k > 3 + 2 * 30
      let busy = 0
    end
  end

* RANGE OF THIS SPEED
  let veq_low = (current_mid - veq_low) * volts_per_amp
  let veq_high = (veq_high - current_mid) * volts_per_amp
  echo speed $&round range_down $&veq_low range_up $&veq_high
  if veq_low < range_min
    let range_min = veq_low
  end
  if veq_high < range_min
    let range_min = veq_high
  end
  let round = round + 1
end

let range_mv = 1000 * range_min
let step_max_uv = 1e6 * step_max
print range_mv step_max_uv
.endc
.end
