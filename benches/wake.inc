* Wake-up timing, shared by the fast and slow wake benches. The deck sets tclk, speed and edge first.
.param code=256 vin=0 thigh={tclk/2} pdinit=1 refhalf=0.125
.param tedge={2*tclk+edge*tclk/2+(1-edge)*tclk}
.csparam trelease={tedge+5n}
.csparam twindow={twindow}
.csparam tstop={tedge+5n+twindow}
.csparam half={vddd/2}
.csparam halfa={vdd/2}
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
save v(xdut.outp) v(xdut.outn) v(vcm) v(ibias) v(xdut.vbcm) v(xdut.vcn) v(xdut.vcp) v(xdut.itrim)
+ v(xdut.strobe) v(xdut.xcore.xcmfb.pre)
tran 10n $&tstop

* LEVELS AT EACH DECISION
let vocm = (v(xdut.outp)+v(xdut.outn))/2 - v(vcm)
let decisions = floor(twindow/tclkv) - 1
let t_decision = vector(decisions)
let cm_at = vector(decisions)
let pre_at = vector(decisions)
let nb_at = vector(decisions)
let itrim_at = vector(decisions)
let vcn_at = vector(decisions)
let vcp_at = vector(decisions)
let vbcm_at = vector(decisions)
let n = 0
* The common mode and the preset are read at the strobe, as the comparator sees them. The bias lines are
* read 20 ns before it, at the end of the phase before, since the phase change just before the strobe
* kicks each gate line by a few mV for some tens of ns (VCP by +4 mV at ff), and the first decision after
* the start has no such kick. The kick is charge on the line, not a change of its current.
while n < decisions
  let edge_count = n + 1
  meas tran t_strobe when v(xdut.strobe)=$&half rise=$&edge_count
  let t_quiet = t_strobe - 20n
  meas tran cm_now find vocm at=$&t_strobe
  meas tran pre_now find v(xdut.xcore.xcmfb.pre) at=$&t_strobe
  meas tran nb_now find v(ibias) at=$&t_quiet
  meas tran itrim_now find v(xdut.itrim) at=$&t_quiet
  meas tran vcn_now find v(xdut.vcn) at=$&t_quiet
  meas tran vcp_now find v(xdut.vcp) at=$&t_quiet
  meas tran vbcm_now find v(xdut.vbcm) at=$&t_quiet
  let t_decision[n] = t_strobe
  let cm_at[n] = cm_now
  let pre_at[n] = pre_now
  let nb_at[n] = nb_now
  let itrim_at[n] = itrim_now
  let vcn_at[n] = vcn_now
  let vcp_at[n] = vcp_now
  let vbcm_at[n] = vbcm_now
  let n = n + 1
end

* FIRST VALID DECISION
* Valid from the first decision on which every later one also has the preset off, the common mode within
* 10 mV of VCM and every bias line within 1 % of its current at the last decision. 1 % of a current is
* 0.01/(gm/ID) on its gate: 0.45 mV on the mirror gate (gm/ID 22), 0.33 mV on ITRIM (weak inversion,
* gm/ID 30), 0.77 mV on VCN (13), 1.05 mV on VCP (9.5) and 0.5 mV on VBCM (20).
let last = decisions - 1
let first_valid = decisions
let n = last
while n >= 0
  let good = (pre_at[n] lt halfa) and (abs(cm_at[n]) lt 10m)
  let good = good and (abs(nb_at[n]-nb_at[last]) lt 0.45m) and (abs(itrim_at[n]-itrim_at[last]) lt 0.33m)
  let good = good and (abs(vcn_at[n]-vcn_at[last]) lt 0.77m) and (abs(vcp_at[n]-vcp_at[last]) lt 1.05m)
  let good = good and (abs(vbcm_at[n]-vbcm_at[last]) lt 0.5m)
  if good
    let first_valid = n
  else
    break
  end
  let n = n - 1
end

* DECISION TABLE
echo "decision  t_us  preset  cm_mv  nb_mv  itrim_mv  vcn_mv  vcp_mv  vbcm_mv"
let n = 0
let t_quiet = 0
while n < decisions
  let t_us = (t_decision[n] - trelease)*1e6
  let pre_on = pre_at[n] gt halfa
  let cm_mv = cm_at[n]*1e3
  let nb_mv = (nb_at[n]-nb_at[last])*1e3
  let itrim_mv = (itrim_at[n]-itrim_at[last])*1e3
  let vcn_mv = (vcn_at[n]-vcn_at[last])*1e3
  let vcp_mv = (vcp_at[n]-vcp_at[last])*1e3
  let vbcm_mv = (vbcm_at[n]-vbcm_at[last])*1e3
  echo "$&n  $&t_us  $&pre_on  $&cm_mv  $&nb_mv  $&itrim_mv  $&vcn_mv  $&vcp_mv  $&vbcm_mv"
  let n = n + 1
end

* FIGURES
let cm_static_mv = cm_at[last]*1e3
print cm_static_mv
if first_valid lt last
  let t_wake_us = (t_decision[first_valid] - trelease)*1e6
  print t_wake_us
else
  echo "t_wake_us = failed"
  echo "no decision in the window is valid with every later one"
end
.endc
