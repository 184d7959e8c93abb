mean128 whole modulator, 128 bits from the power-down reset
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

* The first decision is the strobe on the release edge, made on the reset integrator.
* The clock generator starts phase 1 at the first CLK rise after the CMFB preset has ended. PD falls on a
* rising edge here and the preset ends within that cycle, so the first decision comes one period later.
* A decision taken later than that would leave a reset bit in the window, which only adds to the error.
.tran 10n {tedge+129.5*tclk}
.meas tran dout_integral integ v(dout) from={tedge+tclk+tclk/4} to={tedge+129*tclk+tclk/4}
.meas tran ones param='floor(dout_integral/(vddd*tclk)+0.5)'
.meas tran mean_fs param='2*ones/128-1'
.meas tran error_pct_fs param='abs(mean_fs-vin)*100'
.end
