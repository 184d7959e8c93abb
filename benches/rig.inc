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
* The PMU's 1 uA, modelled by its output law rather than by its transistors: the current falls smoothly to
* zero as the pin comes within a few tenths of a volt of the PMU's supply (tanh, 0.1 V, so 1 % low at 0.26 V
* from the supply, about where a long-channel PMOS mirror leaves saturation), and it follows the reference
* vpmuref at once (1 V for 1 uA; the wake bench steps it by 1 %). In power-down the IP draws nothing, so the
* pin rises to the supply. vpin, on the PMU's supply side of the output, carries the PMU's output current.
*
* The reference is a voltage source. As 1 uA into 1 Mohm it was a node held by 1 uS alone that scaled the
* law, and runs stopped with a timestep too small, 'trouble with node ibias', however short the step: with
* the source in its place, four such stops reproduced at reltol 1e-4 ran through (the failure note on the
* gear stall at the mirror gate).
*
* No loop of capacitors and voltage sources: the ammeter sat between the PMU's output and the pin, and each
* side carried capacitance (the mirror's drain junctions to its supply, then pad capacitance), so the
* charge between them was set by an ideal source. Such a loop stopped ngspice with a timestep too small at
* the PMU's output again and again (the PMU gate-line failure note), at last with this output law in place of
* the mirror, under gear with trtol 14 (trim at tt, sample 2, 7.0 us into the run).
vpmuref pmuref 0 dc 1 $ the scale of the output law: 1 V for 1 uA
vpin pmu pmuo 0
bpmu pmuo ibias i = 1e-6 * v(pmuref) * tanh((v(pmu) - v(ibias)) / 0.1)

* The pin's net carries 1.5 pF: 0.5 pF of the PMU's output, pad and route on its side and 1 pF of pin and
* route on the IP's side. In PD the pin rises to the PMU's compliance and only the IP's mirror diode discharges
* it at release, so the wake time depends on this total. The few hundred ohm of pad and ESD resistance are
* left out: at 1 uA they drop a fraction of a millivolt.
xpmuow ibias 0 cparasitic c=0.5p $ PMU output, pad and route
xpinwire ibias 0 cparasitic c=1p $ pin and route on the IP side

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
