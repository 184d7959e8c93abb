Residual input-referred offset at the best trim code, on the clocked integrator, one mismatch sample per run
.param tclk=1u thigh=0.5u speed=1 code=256 vin=0 pdinit=1 refhalf=0.125
.param tedge={2*tclk+tclk/2}
.csparam level={vddd}
.csparam tclkv={tclk}
.csparam tedgev={tedge}
.include ../cells/pavleak.spice
.include ../cells/pavleak_core.spice
.include rig.inc

* The operating point in power-down failed at slow_cold and fast for some mismatch draws with the rig's
* 1 Tohm shunt. At 10 Gohm a node at VCM loses 55 pA, and the two virtual grounds lose the same.
.option rshunt=1e10

* INPUT GROUNDED, FEEDBACK AT ANALOG GROUND
vsi1 si1_s 0 {vddd}
rsi1 si1_s sel_in1 1k
rsi0 sel_in0 0 1k
rsr1 sel_ref1 0 1k
vsr0 sr0_s 0 {vddd}
rsr0 sr0_s sel_ref0 1k

.control
set num_threads=1
setplot const
let code_set = 256
let b = 0
let bit = 0
let b_level = 0
let window = 0
let first = 0
let last = 0
let t_at = 0
let t_stop = 0
let y_first = 0
let y_last = 0
let lsb_guess = 35e-6
let code_a = 256
let code_b = 256
let offset_a = 0
let offset_b = 0
let centre = 256
let code_now = 0
let offset_uv = 0
let best_code = -1
let residual = 1
compose window_first values 6 10 13 16 19
compose window_last values 9 12 15 18 21
compose window_code values 256 256 256 255 257
compose window_offset values 0 0 0 0 0
save v(xdut.outp) v(xdut.outn)

* WINDOWS OF CONSTANT CODE
* Each window holds one code for a few cycles. The state gains the offset once a cycle, so the drift
* between the settled states at the ends of the window's phi2s is the input-referred offset (Cs = Ci).
* A code changes in the phi1 after a window's last state, and the cycle that follows is not used, since
* the virtual ground's own step lands in it. Window 0 also covers the wake from power-down.
let t_stop = tedgev + (window_last[0] - 1) * tclkv + 0.2 * tclkv
stop when time > $&t_stop
let t_at = tedgev + (window_last[4] - 1) * tclkv
tran 10n $&t_at
while window < 5
  delete all
  setplot tran1
  let y = v(xdut.outp) - v(xdut.outn)
  let first = window_first[window]
  let last = window_last[window]
  let y_first_m = 1e3
  let y_last_m = 1e3
  let t_at = tedgev + (first - 1) * tclkv - 20n
  meas tran y_first_m find y at=$&t_at
  let t_at = tedgev + (last - 1) * tclkv - 20n
  meas tran y_last_m find y at=$&t_at
  setplot const
  let y_first = tran1.y_first_m
  let y_last = tran1.y_last_m
  if abs(y_first) > 1
    echo trim: no state at the start of window $&window
    quit 1
  end
  if abs(y_last) > 1
    echo trim: no state at the end of window $&window
    quit 1
  end
  let window_offset[window] = (y_last - y_first) / (last - first)
  let code_now = window_code[window]
  let offset_uv = 1e6 * window_offset[window]
  echo window $&window code $&code_now offset_uv $&offset_uv

* NEXT CODE
* Window 1 takes the code a nominal step predicts, window 2 the secant through the first two,
* windows 3 and 4 its neighbours. A higher code adds a positive input.
  if window = 0
    let code_a = 256
    let offset_a = window_offset[0]
    let code_b = 256 - floor(offset_a / lsb_guess + 0.5)
    if code_b < 0
      let code_b = 0
    end
    if code_b > 511
      let code_b = 511
    end
    if code_b = code_a
      let code_b = code_a + 1
    end
    let window_code[1] = code_b
  end
  if window = 1
    let offset_b = window_offset[1]
    let centre = code_b - offset_b * (code_b - code_a) / (offset_b - offset_a)
    let centre = floor(centre + 0.5)
    if centre < 1
      let centre = 1
    end
    if centre > 510
      let centre = 510
    end
    let window_code[2] = centre
    let window_code[3] = centre - 1
    let window_code[4] = centre + 1
  end
  let window = window + 1
  if window < 5
    let code_set = window_code[window]
    let b = 8
    while b >= 0
      let bit = floor(code_set / 2^b) - 2 * floor(code_set / 2^(b + 1))
      let b_level = bit * level
      alter vt$&b dc = $&b_level
      let b = b - 1
    end
    if window < 4
      let t_stop = tedgev + (window_last[window] - 1) * tclkv + 0.2 * tclkv
      stop when time > $&t_stop
    end
    resume
  end
end

* BEST OF THE FINAL CODE AND ITS NEIGHBOURS
let window = 2
while window < 5
  if abs(window_offset[window]) < residual
    let residual = abs(window_offset[window])
    let best_code = window_code[window]
  end
  let window = window + 1
end
let residual_uv = 1e6 * residual
print residual_uv best_code
.endc
.end
