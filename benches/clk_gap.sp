clk_gap: non-overlap gaps of the clock generator, loaded by the switch drivers and the comparator

* SUPPLIES
* The clock generator and the drivers have their own VDDD source, so their PD current can be read alone.
vdda vdda 0 dc {vdd}
vddd vddd 0 dc {vddd}
vddc vddc 0 dc {vddd}

* CLOCK AND PD
* CLK keeps toggling in PD, which is released at 1.6 us while CLK is low.
vclk clksrc 0 pulse(0 {vddd} 0.25u 2n 2n 498n 1u)
rclk clksrc clk 1k
vpd pdsrc 0 pwl(0 {vddd} 1.6u {vddd} 1.602u 0)
rpd pdsrc pd 1k
* HOLD stands for the CMFB preset, a VDDA-level output that ends about 0.4 us after release.
vhold holdsrc 0 pwl(0 {vdd} 2.0u {vdd} 2.002u 0)
rhold holdsrc hold 1k

* CODES
vcode codesrc 0 dc 0
rsi1 codesrc si1 1k
rsi0 codesrc si0 1k
rsr1 codesrc sr1 1k
rsr0 codesrc sr0 1k

* COMPARATOR INPUTS
vcm cm 0 dc 0.55
vin inpsrc cm dc 10m
rinp inpsrc inp 1k
rinn cm inn 1k

* BLOCKS
xclk clk pd hold ph1 ph1d ph2 ph2d strobe vddc 0 pavleak_clkgen
xdrv ph1 ph1d ph2 ph2d bit si1 si0 sr1 sr0 pd e1r e1rb e1s e1sb e1x e1xb e1g e1gb e2v e2vb e2ra e2rab
+ e2rb e2rbb e2g e2gb e2ta e2tab e2tb e2tbb rst rstb p1 p1b p2 p2b pdx pdxb vddc 0 pavleak_drive
xcmp inp inn strobe pd bit bitb dout vdda vddd 0 pavleak_comp

.save v(ph1) v(ph1d) v(ph2) v(ph2d) v(strobe) v(vddd) i(vddc)

.control
set num_threads=1
tran 1n 5u
let half = v(vddd)[0] / 2

* GAPS
meas tran g21a trig v(ph2d) val=$&half td=3u fall=1 targ v(ph1) val=$&half td=3u rise=1
meas tran g12a trig v(ph1d) val=$&half td=3u fall=1 targ v(ph2) val=$&half td=3u rise=1
meas tran g21b trig v(ph2d) val=$&half td=4u fall=1 targ v(ph1) val=$&half td=4u rise=1
meas tran g12b trig v(ph1d) val=$&half td=4u fall=1 targ v(ph2) val=$&half td=4u rise=1
compose gaps values $&g21a $&g12a $&g21b $&g12b
let gap_min_ns = 1e9 * vecmin(gaps)
let gap_max_ns = 1e9 * vecmax(gaps)
echo gap_min_ns = $&gap_min_ns
echo gap_max_ns = $&gap_max_ns

* DELAYED PHASES AND STROBE
meas tran d1 trig v(ph1) val=$&half td=3u fall=1 targ v(ph1d) val=$&half td=3u fall=1
meas tran d2 trig v(ph2) val=$&half td=3u fall=1 targ v(ph2d) val=$&half td=3u fall=1
compose delays values $&d1 $&d2
let delay_min_ns = 1e9 * vecmin(delays)
echo delay_min_ns = $&delay_min_ns
meas tran s1 trig v(ph1) val=$&half td=3u rise=1 targ v(strobe) val=$&half td=3u rise=1
meas tran s2 trig v(strobe) val=$&half td=3u fall=1 targ v(ph2) val=$&half td=3u rise=1
let strobe_delay_ns = 1e9 * s1
let strobe_lead_ns = 1e9 * s2
echo strobe_delay_ns = $&strobe_delay_ns
echo strobe_lead_ns = $&strobe_lead_ns

* POWER-DOWN
meas tran vpd1 max v(ph1) from=0.2u to=1.5u
meas tran vpd2 max v(ph2) from=0.2u to=1.5u
meas tran vpd3 max v(ph1d) from=0.2u to=1.5u
meas tran vpd4 max v(ph2d) from=0.2u to=1.5u
meas tran vpd5 max v(strobe) from=0.2u to=1.5u
compose levels values $&vpd1 $&vpd2 $&vpd3 $&vpd4 $&vpd5
let pd_high_mv = 1e3 * vecmax(abs(levels))
echo pd_high_mv = $&pd_high_mv
meas tran ipd avg i(vddc) from=0.5u to=1.5u
let ipd_na = -1e9 * ipd
echo ipd_na = $&ipd_na
.endc
.end
