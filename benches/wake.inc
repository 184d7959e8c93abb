* Wake-up timing, shared by the fast and slow wake benches. The deck sets tclk, speed and edge first.
.param code=256 vin=0 thigh={tclk/2} pdinit=1 refhalf=0.125
.param tedge={2*tclk+edge*tclk/2+(1-edge)*tclk}
.csparam trelease={tedge+5n}
.csparam twindow={twindow}
.csparam tstop={tedge+5n+twindow}
.csparam half={vddd/2}
.csparam tclkv={tclk}
.include ../cells/pavleak.spice
.include ../cells/pavleak_core.spice
.include rig.inc

* NORMAL MODE
rsi1 sel_in1 0 1k
rsi0 sel_in0 0 1k
rsr1 sel_ref1 0 1k
rsr0 sel_ref0 0 1k

.control
set num_threads=1
save v(xdut.outp) v(xdut.outn) v(vcm) v(ibias) v(xdut.vbcm) v(xdut.strobe)
tran 10n $&tstop

* LEVELS AT EACH DECISION
let vocm_error = abs((v(xdut.outp)+v(xdut.outn))/2 - v(vcm))
let decisions = floor(twindow/tclkv) - 1
let t_decision = vector(decisions)
let nb_at = vector(decisions)
let vbcm_at = vector(decisions)
let cm_at = vector(decisions)
let n = 0
while n < decisions
  let edge_count = n + 1
  meas tran t_strobe when v(xdut.strobe)=$&half rise=$&edge_count
  meas tran nb_now find v(ibias) at=$&t_strobe
  meas tran vbcm_now find v(xdut.vbcm) at=$&t_strobe
  meas tran cm_now find vocm_error at=$&t_strobe
  let t_decision[n] = t_strobe
  let nb_at[n] = nb_now
  let vbcm_at[n] = vbcm_now
  let cm_at[n] = cm_now
  let n = n + 1
end

* FIRST VALID DECISION
* Valid from the first decision on which every later one also has the common mode within 10 mV and the
* bias within 1 % of its level at the last decision: 0.45 mV on the mirror gate (gm/ID 22) and 0.7 mV on
* VBCM (gm/ID 14).
let last = decisions - 1
let first_valid = decisions
let n = last
while n >= 0
  let good = (cm_at[n] lt 10m) and (abs(nb_at[n]-nb_at[last]) lt 0.45m) and (abs(vbcm_at[n]-vbcm_at[last]) lt 0.7m)
  if good
    let first_valid = n
  else
    break
  end
  let n = n - 1
end
if first_valid lt last
  let t_wake_us = (t_decision[first_valid] - trelease)*1e6
  print t_wake_us
else
  echo "t_wake_us = failed"
  echo "no decision in the window is valid with every later one"
end
let cm_mv = cm_at*1e3
print cm_mv
let nb_mv = (nb_at - nb_at[last])*1e3
print nb_mv
let vbcm_mv = (vbcm_at - vbcm_at[last])*1e3
print vbcm_mv
.endc
