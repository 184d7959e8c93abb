Residual input-referred offset at the best trim code, on the clocked integrator, one mismatch sample per run
.param tclk=1u thigh=0.5u speed=1 code=256 vin=0 pdinit=1 refhalf=0.125
.param tedge={2*tclk+tclk/2}
.csparam level={vddd}
.csparam tclkv={tclk}
.csparam tedgev={tedge}
.csparam code_first={code}
.include ../cells/pavleak.spice
.include ../cells/pavleak_core.spice
.include rig.inc

* The operating point in power-down failed at slow_cold and fast for some mismatch draws with the rig's
* 1 Tohm shunt. At 10 Gohm a node at VCM loses 55 pA, and the two virtual grounds lose the same.
.option rshunt=1e10

* A run that stops with a timestep too small, as slow sample 1 did 3.05 us in as the CMFB preset let go
* (the failure note on the gear stall at the mirror gate), is run once more at a tighter tolerance by
* benches/deck_bench.py, which runs this deck for signoff.

* INPUT GROUNDED, FEEDBACK AT ANALOG GROUND
* The control section switches SEL_IN to straight (vsi1 low) for the one return cycle before each window.
vsi1 si1_s 0 {vddd}
rsi1 si1_s sel_in1 1k
rsi0 sel_in0 0 1k
rsr1 sel_ref1 0 1k
vsr0 sr0_s 0 {vddd}
rsr0 sr0_s sel_ref0 1k

* 2.5 us in power-down, then 19 clock cycles, 21.5 us in all.
.control
set num_threads=1
setplot const
let window = 0
let previous = 0
let first = 0
let last = 0
let t_at = 0
let t_stop = 0
let t_ramp = 0
let t_ramped = 0
let t_back = 0
let t_backed = 0
let edge = 2n
let y_turn = 0
let predicted = 0
let y_first = 0
let y_last = 0
let start_uv = 0
let offset_uv = 0
let return_input = 0
let level_p = 0
let level_n = 0
let vcm_level = 0.55
let gain_in = 1
let start_limit = 1e-3
let code_set = 256
let code_old = 256
let code_now = 0
let b = 0
let bit = 0
let bit_old = 0
let b_level = 0
let b_old = 0
let lsb_guess = 35e-6
let lsb_pred = 35e-6
let lsb_seen = 0
let code_a = 256
let code_b = 256
let offset_a = 0
let offset_b = 0
let centre = 256
let best_code = -1
let residual = 1
compose window_first values 6 10 13 16 19
compose window_last values 8 11 14 17 20
compose window_code values 256 256 256 255 257
compose window_offset values 0 0 0 0 0
let window_code[0] = code_first
save v(xdut.outp) v(xdut.outn)

* WINDOWS OF CONSTANT CODE
* Each window holds one code, and the drift between the settled states at the ends of its phi2s is the
* input-referred offset (Cs = Ci). Window 0 spans two transfers and the others one: a one-transfer window read
* within 0.02 uV of a two-transfer one at tt (the failure note on the trim window's start), and the run is
* deterministic. With the feedback zeroed y[n+1] = p y[n] + vos, so the drift also carries
* -(1 - p) y, about 1 uV per mV of state at 60 dB. Every window therefore starts near zero: one transfer of
* input through the straight mux, the return cycle, takes the state back just before the window. A Ci reset
* through PD would cost a wake each time, and a fit of p is ill conditioned over a few cycles, since
* (1 - p) vos is tens of nV a cycle.
*
* A code change gets a cycle of its own, the settle cycle, with the input grounded, before the return
* cycle. With the change in the return cycle itself, a change across a carry left the next window 1.4 and
* 2.5 mV from zero, far more than the step of offset: the trim's transient lands in the state (the failure
* note on the trim window's start). After the settle cycle the state is read and the return input is
* minus that state less the new code's predicted offset, which the return cycle adds once. The prediction
* is the old window's offset plus the code change times a step: lsb_guess for window 1, and from window 2 on
* the step seen between windows 0 and 1 (at slow it is nearly twice lsb_guess).
*
* The run stops 20 ns before a CLK rise, right after the state read there: at the end of each window, where
* the new code follows as 2 ns ramps 5 ns later, and at the end of the settle cycle, where the return input
* and SEL_IN straight follow the same way; SEL_IN and the input go back in the return cycle's phi2 from the
* same piecewise-linear sources. A resume can flip the clock generator's start latch and lose the phases up
* to the next CLK rise (slow sample 2, a stop in phi1), so a stop sits where only the settled end of a phi2
* can be lost.
*
* The code settles for 1.98 us before the window's first state. A slow sample with window 0 forced far
* from mid code shows whether a large step leaves its mark on the final reading (offset_trimmed record,
* run 6).
* Window 0 starts five cycles after release, when the wake has settled; its code is set from the start, so
* it has a return cycle and no settle cycle.
let t_stop = tedgev + (window_first[0] - 2) * tclkv - 20n
stop when time > $&t_stop
let t_at = tedgev + (window_last[4] - 1) * tclkv
tran 10n $&t_at
while window < 6
  delete all
  setplot tran1
  let y = v(xdut.outp) - v(xdut.outn)

* OFFSET OF THE WINDOW BEFORE
  if window > 0
    let previous = window - 1
    let first = window_first[previous]
    let last = window_last[previous]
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
      echo trim: no state at the start of window $&previous
      quit 1
    end
    if abs(y_last) > 1
      echo trim: no state at the end of window $&previous
      quit 1
    end
    let window_offset[previous] = (y_last - y_first) / (last - first)
    let code_now = window_code[previous]
    let start_uv = 1e6 * y_first
    let offset_uv = 1e6 * window_offset[previous]
    echo window $&previous code $&code_now start_uv $&start_uv offset_uv $&offset_uv
* The final code and its neighbours (windows 2 to 4) must start within start_limit of zero. Window 1's start
* only steers the secant, and after a step of hundreds of codes its predicted offset can be millivolts off.
    if previous > 1
      if abs(y_first) > start_limit
        echo trim: window $&previous started $&start_uv uV from zero
        quit 1
      end
    end
  end
  setplot const

* NEXT CODE
* Window 1 takes the code a nominal step predicts, window 2 the secant through the first two,
* windows 3 and 4 its neighbours. A higher code adds a positive input.
  if window = 1
    let code_a = window_code[0]
    let offset_a = window_offset[0]
    let code_b = code_a - floor(offset_a / lsb_guess + 0.5)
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
  if window = 2
    let offset_b = window_offset[1]
    let lsb_seen = (offset_b - offset_a) / (code_b - code_a)
    if lsb_seen > 0.2 * lsb_guess
      if lsb_seen < 5 * lsb_guess
        let lsb_pred = lsb_seen
      end
    end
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

  if window < 5
* SETTLE CYCLE: the new code, with the input grounded
    let predicted = 0
    if window > 0
      let code_set = window_code[window]
      let code_old = window_code[window - 1]
      let predicted = window_offset[window - 1] + (code_set - code_old) * lsb_pred
      let t_ramp = t_stop + 5n
      let t_ramped = t_ramp + edge
      let b = 8
      while b >= 0
        let bit = floor(code_set / 2^b) - 2 * floor(code_set / 2^(b + 1))
        let bit_old = floor(code_old / 2^b) - 2 * floor(code_old / 2^(b + 1))
        let b_level = bit * level
        let b_old = bit_old * level
        set trim_source = vt$&b
        alter @{$trim_source}[pwl] = [ 0 $&b_old $&t_ramp $&b_old $&t_ramped $&b_level ]
        let b = b - 1
      end
      let t_stop = t_stop + tclkv
      stop when time > $&t_stop
      resume
      delete all
    end

* RETURN CYCLE
    setplot tran1
    let y = v(xdut.outp) - v(xdut.outn)
    let y_turn_m = 1e3
    meas tran y_turn_m find y at=$&t_stop
    setplot const
    let y_turn = tran1.y_turn_m
    if abs(y_turn) > 1
      echo trim: no state before window $&window
      quit 1
    end
    let return_input = -(y_turn + predicted) / gain_in
    let level_p = vcm_level + return_input / 2
    let level_n = vcm_level - return_input / 2
    let t_ramp = t_stop + 5n
    let t_ramped = t_ramp + edge
    let t_back = t_stop + 20n + 0.6 * tclkv
    let t_backed = t_back + edge
    alter @vinp[pwl] = [ 0 $&vcm_level $&t_ramp $&vcm_level $&t_ramped $&level_p $&t_back $&level_p $&t_backed $&vcm_level ]
    alter @vinn[pwl] = [ 0 $&vcm_level $&t_ramp $&vcm_level $&t_ramped $&level_n $&t_back $&level_n $&t_backed $&vcm_level ]
    alter @vsi1[pwl] = [ 0 $&level $&t_ramp $&level $&t_ramped 0 $&t_back 0 $&t_backed $&level ]
    if window < 4
      let t_stop = tedgev + (window_last[window] - 1) * tclkv - 20n
      stop when time > $&t_stop
    end
    resume
  end
  let window = window + 1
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
