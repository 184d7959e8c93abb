* Wake-up timing, shared by the fast and slow wake benches. The deck sets tclk, speed and edge first.
.param code=256 vin=0 thigh={tclk/2} pdinit=1 refhalf=0.125
.param tedge={2*tclk+edge*tclk/2+(1-edge)*tclk}
.csparam trelease={tedge+5n}
.csparam twindow={twindow}
.csparam tstep={tedge+5n+twindow}
.csparam tstop={tedge+5n+twindow+3*tclk}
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

* The run lasts the window, in which the decisions are judged, and three more periods, in which the PMU's
* current is 1 % higher: the line voltages move by each line's 1 % window at this corner (below). Fast mode
* simulates 11.5 to 12 periods of 1 us, 2.5 to 3 of them in PD; slow mode the same number of 8 us periods.
.control
set num_threads=1
save v(xdut.outp) v(xdut.outn) v(vcm) v(ibias) v(xdut.vbcm) v(xdut.vcn) v(xdut.vcp) v(xdut.itrim)
+ v(xdut.strobe) v(xdut.xcore.xcmfb.pre)
stop when time > $&tstep
tran 10n $&tstop
delete all
alter vpmuref dc = 1.01
resume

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

* 1 % WINDOWS AT THIS CORNER
* Every line's current follows the PMU's, so the move of each gate line under the 1 % step is the gate
* voltage of 1 % of its current, 0.01/(gm/ID) at this corner and operating point. Each line is read
* 20 ns before the first strobe at least 1.5 periods after the step, and before the step at the last
* judged decision.
let last = decisions - 1
let t_last = t_decision[last]
let periods = ceil((tstep + 1.5*tclkv + 20n - t_last)/tclkv)
let t_after = t_last + periods*tclkv - 20n
if t_after + 20n gt tstop
  echo "wake: no strobe 1.5 periods after the 1 % step"
  quit 1
end
meas tran nb_after find v(ibias) at=$&t_after
meas tran itrim_after find v(xdut.itrim) at=$&t_after
meas tran vcn_after find v(xdut.vcn) at=$&t_after
meas tran vcp_after find v(xdut.vcp) at=$&t_after
meas tran vbcm_after find v(xdut.vbcm) at=$&t_after
let window_nb = abs(nb_after - nb_at[last])
let window_itrim = abs(itrim_after - itrim_at[last])
let window_vcn = abs(vcn_after - vcn_at[last])
let window_vcp = abs(vcp_after - vcp_at[last])
let window_vbcm = abs(vbcm_after - vbcm_at[last])
let window_nb_mv = window_nb*1e3
let window_itrim_mv = window_itrim*1e3
let window_vcn_mv = window_vcn*1e3
let window_vcp_mv = window_vcp*1e3
let window_vbcm_mv = window_vbcm*1e3
print window_nb_mv window_itrim_mv window_vcn_mv window_vcp_mv window_vbcm_mv

* FINAL VALUES
* The last judged decision stands for each line's final value only if the one before it agrees within a
* tenth of the line's window; otherwise the window is too short to judge, and the run fails after its
* decision table.
let settled = (abs(nb_at[last]-nb_at[last-1]) lt window_nb/10) and (abs(itrim_at[last]-itrim_at[last-1]) lt window_itrim/10)
let settled = settled and (abs(vcn_at[last]-vcn_at[last-1]) lt window_vcn/10)
let settled = settled and (abs(vcp_at[last]-vcp_at[last-1]) lt window_vcp/10)
let settled = settled and (abs(vbcm_at[last]-vbcm_at[last-1]) lt window_vbcm/10)
* FIRST VALID DECISION
* Valid from the first decision on which every later one also has the preset off, the common mode within
* 10 mV of VCM and every bias line within its 1 % window of its final value.
let first_valid = decisions
let n = last
while n >= 0
  let good = (pre_at[n] lt halfa) and (abs(cm_at[n]) lt 10m)
  let good = good and (abs(nb_at[n]-nb_at[last]) lt window_nb) and (abs(itrim_at[n]-itrim_at[last]) lt window_itrim)
  let good = good and (abs(vcn_at[n]-vcn_at[last]) lt window_vcn) and (abs(vcp_at[n]-vcp_at[last]) lt window_vcp)
  let good = good and (abs(vbcm_at[n]-vbcm_at[last]) lt window_vbcm)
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

if settled eq 0
  echo "wake: a bias line moved by more than a tenth of its window between the last two decisions"
  quit 1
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
