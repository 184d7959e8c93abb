Trim range, second deck: the trim's differential current at every code it reads, both speeds, held at the OTA's folding-node levels
* benches/trim_range.py runs this deck after benches/trim_range.sp and sets the fold and vpa parameters
* from what that deck printed; the defaults below only let the deck run by hand.
.param fold_p0=1.0 fold_n0=1.0 vpa0=1e4 fold_p1=1.0 fold_n1=1.0 vpa1=1e4
.csparam foldp0={fold_p0}
.csparam foldn0={fold_n0}
.csparam vpa0={vpa0}
.csparam foldp1={fold_p1}
.csparam foldn1={fold_n1}
.csparam vpa1={vpa1}
.csparam vdddv={vddd}
.param speed=1

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vcm vcm 0 0.55
ib2 vdda ibias2 1u
rib2 ibias2 0 10meg
vspeed speed_src 0 {speed*vddd}
rspeed speed_src speed 1k
vlo lo_src 0 0
rlo lo_src lo 1k
vhi hi_src 0 {vddd}
rhi hi_src hi 1k

* TRIM UNDER TEST
* A bias of its own, and the trim's outputs held at the folding-node levels of the OTA copy in
* benches/trim_range.sp. The trim current enters the same nodes as the pair's drain currents, so its
* input-referred value is the differential current over the pair's transconductance at that operating
* point. Apart from the OTA copy, which no code changes, this is the circuit of that deck.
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
let level = 1
compose codes values 0 256 511
let round = 0
let fold_p = 0
let fold_n = 0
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

* FOLDING-NODE LEVELS AND VOLTS PER AMP OF THIS SPEED, from the first deck
  if round = 0
    let fold_p = foldp0
    let fold_n = foldn0
    let volts_per_amp = vpa0
  else
    let fold_p = foldp1
    let fold_n = foldn1
    let volts_per_amp = vpa1
  end
  alter vfp dc = fold_p
  alter vfn dc = fold_n
  let level = vdddv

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
