mean128 whole modulator, 128 bits from the power-down reset
* Simulates 132 us: 2.5 periods of 1 us in power-down, then 129.5 clock cycles.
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

* RESIDUE
* The window opens and closes a quarter period after a strobe, so it holds three quarters of the first
* decision and a quarter of the one after the 128th. The rounding keeps the first and drops the last, so
* ones counts the 128 decisions from the strobe at tedge+tclk, and each feeds the transfer of its own cycle.
* y0 and y128 bound exactly those transfers. Each is read settled, tsettle before the CLK edge of its strobe,
* because at the strobe the outputs dip while the CMFB's refresh caps join them.
* benches/mean128.py turns ones, y0 and y128 into the residue mean.
.save v(dout) v(xdut.outp) v(xdut.outn)
.param tsettle=20n
.meas tran y0p find v(xdut.outp) at={tedge+tclk-tsettle}
.meas tran y0n find v(xdut.outn) at={tedge+tclk-tsettle}
.meas tran y128p find v(xdut.outp) at={tedge+129*tclk-tsettle}
.meas tran y128n find v(xdut.outn) at={tedge+129*tclk-tsettle}
.meas tran y0 param='y0p-y0n'
.meas tran y128 param='y128p-y128n'
.meas tran full_scale param='2*refhalf'
.meas tran input_fs param='vin'
.end
