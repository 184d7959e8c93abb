ipd power-down current of every pin, clock running
* Simulates 12 periods of 1 us, all of them in power-down with CLK running.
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
* Every pin counts by the size of its mean current, since a reference or input pin may source or sink.
.tran 10n {12*tclk}

* SUPPLIES AND BIAS
.meas tran iavdd avg i(vdda) from={2*tclk} to={12*tclk}
.meas tran ivddd avg i(vddd) from={2*tclk} to={12*tclk}
.meas tran ipin avg i(vpin) from={2*tclk} to={12*tclk}

* REFERENCES AND INPUTS
.meas tran ivcm avg i(vvcm) from={2*tclk} to={12*tclk}
.meas tran ivrefp avg i(vvrefp) from={2*tclk} to={12*tclk}
.meas tran ivrefn avg i(vvrefn) from={2*tclk} to={12*tclk}
.meas tran ivinp avg i(vinp) from={2*tclk} to={12*tclk}
.meas tran ivinn avg i(vinn) from={2*tclk} to={12*tclk}

* LOGIC INPUTS
.meas tran iclk avg i(vclk) from={2*tclk} to={12*tclk}
.meas tran ipdpin avg i(vpd) from={2*tclk} to={12*tclk}
.meas tran ispeed avg i(vspeed) from={2*tclk} to={12*tclk}
.meas tran itrimcode avg par('abs(i(vt8))+abs(i(vt7))+abs(i(vt6))+abs(i(vt5))+abs(i(vt4))+abs(i(vt3))+abs(i(vt2))+abs(i(vt1))+abs(i(vt0))') from={2*tclk} to={12*tclk}

* FIGURES
.meas tran ipd_vdda_na param='abs(iavdd)*1e9'
.meas tran ipd_vddd_na param='abs(ivddd)*1e9'
.meas tran ipd_ibias_na param='abs(ipin)*1e9'
.meas tran ipd_ref_na param='(abs(ivcm)+abs(ivrefp)+abs(ivrefn)+abs(ivinp)+abs(ivinn))*1e9'
.meas tran ipd_logic_na param='(abs(iclk)+abs(ipdpin)+abs(ispeed)+itrimcode)*1e9'
.meas tran ipd_na param='ipd_vdda_na+ipd_vddd_na+ipd_ibias_na+ipd_ref_na+ipd_logic_na'
.end
