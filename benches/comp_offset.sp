comp_offset: comparator offset from slow up and down input ramps

* SUPPLIES
vdda vdda 0 dc {vdd}
vddd vddd 0 dc {vddd}

* INPUT RAMP
* The differential input climbs from -15 mV to +15 mV in 60 us and falls back, 0.5 mV per strobe.
* The mean of the two flip levels cancels the ramp's lag.
vcm cm 0 dc 0.55
vdp sp cm pwl(0 -7.5m 60u 7.5m 120u -7.5m)
vdn cm sn pwl(0 -7.5m 60u 7.5m 120u -7.5m)
rinp sp inp 1k
rinn sn inn 1k

* STROBE AND PD
vstr strsrc 0 pulse(0 {vddd} 0.5u 2n 2n 476n 1u)
rstr strsrc strobe 1k
vpd pdsrc 0 dc 0
rpd pdsrc pd 1k

* COMPARATOR
* BIT load stands for the switch driver's inputs.
xdut inp inn strobe pd bit bitb dout vdda vddd 0 pavleak_comp
xlbit bit 0 cparasitic c=8f

.save v(sp) v(sn) v(bit) v(vddd)

.control
set num_threads=1
tran 2n 121u
let half = v(vddd)[0] / 2
meas tran tup when v(bit)=$&half rise=1 td=1u
meas tran tdn when v(bit)=$&half fall=1 td=61u
let vdiff = v(sp) - v(sn)
meas tran vup find vdiff at=$&tup
meas tran vdn find vdiff at=$&tdn
let offset_mv = 500 * (vup + vdn)
let ramp_lag_mv = 500 * (vup - vdn)
echo offset_mv = $&offset_mv
echo ramp_lag_mv = $&ramp_lag_mv
.endc
.end
