comp_delay: comparator decision time, decisions, PD reset and supply current

* SUPPLIES
vdda vdda 0 dc {vdd}
vddd vddd 0 dc {vddd}
vddl vddl 0 dc {vddd}

* INPUTS
* Held at +10 mV in PD, then +-1 mV and +-375 mV, changed while STROBE is low.
vcm cm 0 dc 0.55
vdp sp cm pwl(0 5m 2.2u 5m 2.202u 0.5m 3.2u 0.5m 3.202u -0.5m 4.2u -0.5m 4.202u 0.5m 5.2u 0.5m 5.202u -0.5m
+ 6.2u -0.5m 6.202u 187.5m 7.2u 187.5m 7.202u -187.5m 8.2u -187.5m 8.202u 0.5m 9.2u 0.5m 9.202u -0.5m)
vdn cm sn pwl(0 5m 2.2u 5m 2.202u 0.5m 3.2u 0.5m 3.202u -0.5m 4.2u -0.5m 4.202u 0.5m 5.2u 0.5m 5.202u -0.5m
+ 6.2u -0.5m 6.202u 187.5m 7.2u 187.5m 7.202u -187.5m 8.2u -187.5m 8.202u 0.5m 9.2u 0.5m 9.202u -0.5m)
rinp sp inp 1k
rinn sn inn 1k

* STROBE AND PD
vstr strsrc 0 pulse(0 {vddd} 0.5u 2n 2n 476n 1u)
rstr strsrc strobe 1k
vpd pdsrc 0 pwl(0 {vddd} 2.2u {vddd} 2.202u 0)
rpd pdsrc pd 1k

* COMPARATOR AND ITS LOAD
vlow lowsrc 0 dc 0
rlow lowsrc low 1k
xdut inp inn strobe pd bit bitb dout vdda vddd 0 pavleak_comp
xdrv low low low low bit low low low low low e1r e1rb e1s e1sb e1x e1xb e1g e1gb e2v e2vb e2ra e2rab
+ e2rb e2rbb e2g e2gb e2ta e2tab e2tb e2tbb rst rstb p1 p1b p2 p2b pdx pdxb vddl 0 pavleak_drive

.save v(strobe) v(bit) v(dout) v(sp) v(sn) v(inp) v(inn) v(vddd) i(vdda)

.control
set num_threads=1
tran 1n 10u
let half = v(vddd)[0] / 2

* DECISION TIME AT 1 MV
meas tran dr1 trig v(strobe) val=$&half td=2.3u rise=1 targ v(bit) val=$&half td=2.3u rise=1
meas tran df1 trig v(strobe) val=$&half td=3.3u rise=1 targ v(bit) val=$&half td=3.3u fall=1
meas tran dr2 trig v(strobe) val=$&half td=4.3u rise=1 targ v(bit) val=$&half td=4.3u rise=1
meas tran df2 trig v(strobe) val=$&half td=5.3u rise=1 targ v(bit) val=$&half td=5.3u fall=1
meas tran dr3 trig v(strobe) val=$&half td=8.3u rise=1 targ v(bit) val=$&half td=8.3u rise=1
meas tran df3 trig v(strobe) val=$&half td=9.3u rise=1 targ v(bit) val=$&half td=9.3u fall=1
compose delays values $&dr1 $&df1 $&dr2 $&df2 $&dr3 $&df3
let delay_ns = 1e9 * vecmax(delays)
echo delay_ns = $&delay_ns
meas tran dl trig v(bit) val=$&half td=2.3u rise=1 targ v(dout) val=$&half td=2.3u rise=1
let dout_lag_ns = 1e9 * dl
echo dout_lag_ns = $&dout_lag_ns

* DECISIONS
* BIT and DOUT are read late in each cycle; PD must hold both low in the first two cycles.
compose tcheck values 0.9u 1.9u 2.9u 3.9u 4.9u 5.9u 6.9u 7.9u 8.9u 9.9u
compose expect values 0 0 1 0 1 0 1 0 1 0
let errors = 0
let k = 0
while k < 10
  let tk = tcheck[k]
  meas tran vb find v(bit) at=$&tk
  meas tran vd find v(dout) at=$&tk
  let errors = errors + abs((vb gt half) - expect[k]) + abs((vd gt half) - expect[k])
  let k = k + 1
end
echo errors = $&errors

* KICK-BACK
* Largest differential step at the pins during the first 1 mV decision, through the 1 kohm sources.
let kick = abs(v(inp) - v(inn) - v(sp) + v(sn))
meas tran kmax max kick from=2.49u to=2.6u
let kick_mv = 1e3 * kmax
echo kick_mv = $&kick_mv

* SUPPLY CURRENT
meas tran iavdd avg i(vdda) from=3u to=9u
let iavdd_ua = -1e6 * iavdd
echo iavdd_ua = $&iavdd_ua
.endc
.end
