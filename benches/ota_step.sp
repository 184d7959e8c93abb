ota_step integrator settling to 0.1 percent, largest step, fast mode
* Simulates 28 us: 8 periods of 3.5 us, 3 us of the first in power-down.
* The clock's low phase is stretched to 3 us, so each phi2 also shows the fully settled level. The input of
* 1.5 FS with the DAC at VCM gives the largest charge step of a conversion (0.375 V), taken up, down and down.
.param tclk=3.5u thigh=0.5u speed=1 code=256 vin=1.5 pdinit=1 refhalf=0.125
.param tedge={tclk-thigh}
.csparam half={vddd/2}
.include ../cells/pavleak.spice
.include ../cells/pavleak_core.spice
.include rig.inc

* SELECTS
* Cycles 0 to 2 sample VCM while the bias wakes, cycle 3 takes the input straight, cycles 4 and 5 crossed.
* Each change falls in the middle of the low phase.
* PD falls on a rising CLK edge, and the clock generator starts phase 1 one period later, at the first
* rise after the CMFB preset. The select changes fall in the same cycles of the conversion as before.
vsi1 si1_s 0 pwl(0 {vddd} {tedge+3*tclk+2u} {vddd} {tedge+3*tclk+2u+2n} 0)
vsi0 si0_s 0 pwl(0 0 {tedge+4*tclk+2u} 0 {tedge+4*tclk+2u+2n} {vddd})
rsi1 si1_s sel_in1 1k
rsi0 si0_s sel_in0 1k
vsr0 sr0_s 0 {vddd}
rsr0 sr0_s sel_ref0 1k
rsr1 sel_ref1 0 1k

.control
set num_threads=1
save v(xdut.outp) v(xdut.outn) v(xdut.ph2)
tran 2n 28u
let y = v(xdut.outp) - v(xdut.outn)
let worst = 0
let k = 4
while k < 7
  meas tran t_start when v(xdut.ph2)=$&half rise=$&k
  meas tran t_end when v(xdut.ph2)=$&half fall=$&k
  let t_probe = t_end - 10n
  meas tran y_final find y at=$&t_probe
  let t_before = t_start - 10n
  meas tran y_start find y at=$&t_before
  let band = abs(y_final - y_start)*1e-3
  let error = abs(y - y_final)
  meas tran t_settled when error=$&band cross=last from=$&t_start to=$&t_probe
  let settle = t_settled - t_start
  if settle > worst
    let worst = settle
  end
  let k = k + 1
end
let settle_ns = worst*1e9
print settle_ns
.endc
.end
