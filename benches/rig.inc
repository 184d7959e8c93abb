* Whole-modulator rig: the PMU side of pavleak, with the buffer of the next stage on DOUT on a supply of its own.
* A deck sets tclk, thigh (the high phase, phi1), tedge (the clock edge that PD is released on), pdinit (1 to
* start in power-down), vin (input in FS), refhalf (VREFP - VCM), speed, code and the select levels.

* The operating point in power-down fails at -40 C without a shunt on every node, since whole branches are cut
* off there and leak almost nothing. The 1 Tohm shunt draws 0.55 pA from a node at VCM.
.option rshunt=1e12

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vpmu pmu 0 {vdd}
vnext vdd_next 0 {vddd}

* BIAS CURRENT
* The PMU's 1 uA comes from a PMOS mirror on its own supply, so the pin rises to that supply when the IP
* draws nothing. vpin carries the pin current alone, apart from the mirror's reference.
ipmuref pmuref 0 dc 1u
xpmud pmuref pmuref pmu pmu sg13_lv_pmos w=4u l=8u ng=1 as=1.3600p ad=1.3600p ps=8.680u pd=8.680u $ long for a flat output current
xpmuo pmuout pmug pmu pmu sg13_lv_pmos w=4u l=8u ng=1 as=1.3600p ad=1.3600p ps=8.680u pd=8.680u $ same as its diode
* The PMU filters its mirror's gate line. Without a filter the gate node, with only the two gates on it,
* stopped ngspice at release (timestep too small at pmuref) in the trim and count benches.
xpmuf pmuref pmu cparasitic c=1p $ gate filter on the PMU side
* The PMU buffers the gate line to its output device, so the output's drain steps do not reach the diode.
* With the output's gate on the diode's node, directly or through 1 kohm, ngspice stopped at pmuref (timestep
* too small) in kcount's leak run at slow, a trim run at slow_cold and mean128 at split supplies.
epmug pmug 0 pmuref 0 1 $ gate line buffer on the PMU side
* With the buffer, ngspice still stopped at pmuout, the output's drain, in two runs of the CI run of 008b0c7
* (signoff/pending: kcount, offset_trimmed); a capacitor there costs wake time, see the failure note.
vpin pmuout pin_pmu 0
* The pad and its ESD resistor sit between the PMU's mirror and the pin. With the pin node a bare capacitor,
* ngspice stopped at pmuref (timestep too small) in 2 of 32 trim runs when the tail switched on.
rpin pin_pmu ibias 200 $ pad and ESD series resistance
xpinwire ibias 0 cparasitic c=1.5p $ pin, pad and route on the PMU side

* REFERENCES AND INPUT
vvcm vcm_s 0 0.55
rvcm vcm_s vcm 1k
vvrefp vrefp_s 0 {0.55 + refhalf}
rvrefp vrefp_s vrefp 1k
vvrefn vrefn_s 0 {0.55 - refhalf}
rvrefn vrefn_s vrefn 1k
vinp inp_s 0 {0.55 + vin*0.125}
rinp inp_s inp 1k
vinn inn_s 0 {0.55 - vin*0.125}
rinn inn_s inn 1k

* CLOCK AND POWER-DOWN
* PD falls 5 ns after the chosen clock edge, so the gated clock starts on that edge.
vclk clk_s 0 pulse(0 {vddd} {tclk-thigh} 2n 2n {thigh-2n} {tclk})
rclk clk_s clk 1k
vpd pd_s 0 pwl(0 {vddd*pdinit} {tedge+5n} {vddd*pdinit} {tedge+7n} 0)
rpd pd_s pd 1k
vspeed speed_s 0 {speed*vddd}
rspeed speed_s speed 1k

* TRIM CODE
vt8 t8_s 0 {vddd*(floor(code/256)-2*floor(code/512))}
vt7 t7_s 0 {vddd*(floor(code/128)-2*floor(code/256))}
vt6 t6_s 0 {vddd*(floor(code/64)-2*floor(code/128))}
vt5 t5_s 0 {vddd*(floor(code/32)-2*floor(code/64))}
vt4 t4_s 0 {vddd*(floor(code/16)-2*floor(code/32))}
vt3 t3_s 0 {vddd*(floor(code/8)-2*floor(code/16))}
vt2 t2_s 0 {vddd*(floor(code/4)-2*floor(code/8))}
vt1 t1_s 0 {vddd*(floor(code/2)-2*floor(code/4))}
vt0 t0_s 0 {vddd*(code-2*floor(code/2))}
rt8 t8_s trim8 1k
rt7 t7_s trim7 1k
rt6 t6_s trim6 1k
rt5 t5_s trim5 1k
rt4 t4_s trim4 1k
rt3 t3_s trim3 1k
rt2 t2_s trim2 1k
rt1 t1_s trim1 1k
rt0 t0_s trim0 1k

* DEVICE
xdut vdda vddd 0 inp inn vrefp vrefn vcm ibias clk speed pd
+ trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 sel_in1 sel_in0 sel_ref1 sel_ref0 dout pavleak

* NEXT STAGE
xdoutload dout_next dout vdd_next 0 sg13g2_buf_1
xdoutwire dout 0 cparasitic c=10f
