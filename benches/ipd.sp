ipd power-down current of both supplies, clock running
.param tclk=1u thigh=0.5u speed=1 code=256 vin=0.5 pdinit=1 refhalf=0.125
.param tedge=1
.include ../cells/pavleak.spice
.include ../cells/pavleak_core.spice
.include rig.inc

* NORMAL MODE
rsi1 sel_in1 0 1k
rsi0 sel_in0 0 1k
rsr1 sel_ref1 0 1k
rsr0 sel_ref0 0 1k

* PD stays high for the whole run, while CLK toggles at 1 MHz.
.tran 10n {12*tclk}
.meas tran iavdd avg i(vdda) from={2*tclk} to={12*tclk}
.meas tran ivddd avg i(vddd) from={2*tclk} to={12*tclk}
.meas tran ipd_na param='-(iavdd+ivddd)*1e9'
.meas tran ipd_vdda_na param='-iavdd*1e9'
.meas tran ipd_vddd_na param='-ivddd*1e9'
.end
