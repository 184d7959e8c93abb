idd analog supply current, fast mode, converting
* Simulates 16.5 us: 2.5 periods of 1 us in power-down, then 14 clock cycles.
.param tclk=1u thigh=0.5u speed=1 code=256 vin=0.5 pdinit=1 refhalf=0.125
.param tedge={2*tclk+tclk/2}
.include ../cells/pavleak.spice
.include ../cells/pavleak_core.spice
.include rig.inc

* NORMAL MODE
rsi1 sel_in1 0 1k
rsi0 sel_in0 0 1k
rsr1 sel_ref1 0 1k
rsr0 sel_ref0 0 1k

* Whole cycles from 4 us after release, so the average holds every switching charge once.
.tran 10n {tedge+14*tclk}
.meas tran iavdd avg i(vdda) from={tedge+4*tclk} to={tedge+14*tclk}
.meas tran iavdd_ua param='-iavdd*1e6'
.end
