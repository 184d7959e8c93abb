Residual input-referred offset at the best trim code, one mismatch sample per run
.param speed=1

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ib vdda ibias 1u
rib ibias 0 10meg
vspeed speed_src 0 {speed*vddd}
rspeed speed_src speed 1k
vlo lo_src 0 0
rlo lo_src lo 1k
vhi hi_src 0 {vddd}
rhi hi_src hi 1k

* TRIM CODE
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

* BLOCKS
xtrim t8 t7 t6 t5 t4 t3 t2 t1 t0 trimp trimn itrim lo hi vdda vddd 0 pavleak_trim
xbias ibias speed lo hi vcn vcp vbcm itrim vdda 0 pavleak_bias
xota inp inn outp outn cmc trimp trimn ibias vcn vcp lo hi vdda 0 pavleak_ota
* CMC is held by a source at the CMFB's steady state, found for every point as in ota_dc.
vcmc cmc 0 0.7
vinp inp_src 0 0.55
rinp inp_src inp 1k
vinn inn_src 0 0.55
rinn inn_src inn 1k

.control
set num_threads=1
setplot const
let cmc_points = 0
let level = 1
let code = 0
let code_set = 0
let trial = 0
let b = 0
let bb = 0
let bit = 0
let b_level = 0
let guess = 0.7
let span = 0.3
let cmc_lo = 0
let cmc_hi = 0
let cmc_step = 0
let root = 0
let found = 0
let tries = 0
let n = 0
let i = 0
let f = 0
let cm_i = 0
let cm_next = 0
let d_i = 0
let d_next = 0
let y = 0
let j = 0
let centre = 0
let half = 0
let vin_lo = 0
let vin_hi = 0
let vin_step = 0
let vin_p = 0.55
let residual = 1
let best_code = -1
op
let level = v(vddd)

* CODE SEARCH
* Successive approximation from the top bit, on the sign of the output with the inputs at VCM.
* A higher code adds a positive input, so a bit stays while the output is still negative.
let b = 8
while b >= 0
  let trial = code + 2^b
  let code_set = trial
  let bb = 8
  while bb >= 0
    let bit = floor(code_set / 2^bb) - 2 * floor(code_set / 2^(bb + 1))
    let b_level = bit * level
    alter vt$&bb dc = $&b_level
    let bb = bb - 1
  end
  let cmc_lo = guess - span
  let cmc_hi = guess + span
  let found = 0
  let tries = 0
  while found < 2
    let cmc_step = (cmc_hi - cmc_lo) / 20
    dc vcmc $&cmc_lo $&cmc_hi $&cmc_step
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
          let y = diff[i] + f * (diff[i + 1] - diff[i])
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
        echo trim: output common mode never crosses VCM
        quit 1
      end
    else
      if cmc_step < 2e-5
        let found = 2
      end
    end
  end
  let guess = root
  let span = 0.003
  alter vcmc dc = root
  if y < 0
    let code = trial
  end
  let b = b - 1
end

* RESIDUAL AT THE FINAL CODE AND ITS NEIGHBOURS
* A sign search alone can leave a whole step, so the input that nulls the output is found at
* codes code - 1, code and code + 1, and the least magnitude is the residual. Each null comes from
* a sweep of INP across 600 uV with CMC solved at its centre, then again across 20 uV.
let j = 0
while j < 3
  let code_set = code - 1 + j
  if code_set >= 0
    if code_set <= 511
      let bb = 8
      while bb >= 0
        let bit = floor(code_set / 2^bb) - 2 * floor(code_set / 2^(bb + 1))
        let b_level = bit * level
        alter vt$&bb dc = $&b_level
        let bb = bb - 1
      end
      let centre = 0
      let half = 3e-4
      let vin_p = 0.55 + centre
      alter vinp dc = vin_p
      let cmc_lo = guess - span
      let cmc_hi = guess + span
      let found = 0
      let tries = 0
      while found < 2
        let cmc_step = (cmc_hi - cmc_lo) / 20
        dc vcmc $&cmc_lo $&cmc_hi $&cmc_step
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
              let y = diff[i] + f * (diff[i + 1] - diff[i])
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
            echo trim: output common mode never crosses VCM
            quit 1
          end
        else
          if cmc_step < 2e-5
            let found = 2
          end
        end
      end
      let guess = root
      let span = 0.003
      alter vcmc dc = root
      let vin_lo = 0.55 + centre - half
      let vin_hi = 0.55 + centre + half
      let vin_step = half / 20
      dc vinp $&vin_lo $&vin_hi $&vin_step
      let diff = v(outp) - v(outn)
      let n = length(diff)
      let i = 0
      let found = 0
      while i < n - 1
        let d_i = diff[i]
        let d_next = diff[i + 1]
        if d_i < 0
          if d_next >= 0
            let found = 1
            let f = - d_i / (d_next - d_i)
            let centre = centre - half + (i + f) * vin_step
            let i = n
          end
        end
        let i = i + 1
      end
      if found = 0
        echo trim: no null within the bracket at code $&code_set
        quit 1
      end
      let vin_p = 0.55 + centre
      alter vinp dc = vin_p
      let cmc_lo = guess - span
      let cmc_hi = guess + span
      let found = 0
      let tries = 0
      while found < 2
        let cmc_step = (cmc_hi - cmc_lo) / 20
        dc vcmc $&cmc_lo $&cmc_hi $&cmc_step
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
              let y = diff[i] + f * (diff[i + 1] - diff[i])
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
            echo trim: output common mode never crosses VCM
            quit 1
          end
        else
          if cmc_step < 2e-5
            let found = 2
          end
        end
      end
      let guess = root
      let span = 0.003
      alter vcmc dc = root
      let half = 1e-5
      let vin_lo = 0.55 + centre - half
      let vin_hi = 0.55 + centre + half
      let vin_step = half / 20
      dc vinp $&vin_lo $&vin_hi $&vin_step
      let diff = v(outp) - v(outn)
      let n = length(diff)
      let i = 0
      let found = 0
      while i < n - 1
        let d_i = diff[i]
        let d_next = diff[i + 1]
        if d_i < 0
          if d_next >= 0
            let found = 1
            let f = - d_i / (d_next - d_i)
            let centre = centre - half + (i + f) * vin_step
            let i = n
          end
        end
        let i = i + 1
      end
      if found = 0
        echo trim: no null within the bracket at code $&code_set
        quit 1
      end
      echo code $&code_set null_uv $&centre
      if abs(centre) < residual
        let residual = abs(centre)
        let best_code = code_set
      end
      alter vinp dc = 0.55
    end
  end
  let j = j + 1
end

setplot const
let residual_uv = 1e6 * residual
print residual_uv best_code
.endc
.end
