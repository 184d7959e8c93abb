Trim current settling out of power-down, full code, fast mode
.param speed=1 code=511 trelease=0.5u tstop=8u

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vcm vcm 0 0.55
ib vdda ibias 1u
rib ibias 0 10meg
vspeed speed_src 0 {speed*vddd}
rspeed speed_src speed 1k
vpd pd_src 0 pwl(0 {vddd} {trelease} {vddd} {trelease+2n} 0)
rpd pd_src pd 1k
xpdb pdb pd vddd 0 sg13g2_inv_1

* TRIM CODE
vt8 t8_src 0 {vddd*(floor(code/256)-2*floor(code/512))}
vt7 t7_src 0 {vddd*(floor(code/128)-2*floor(code/256))}
vt6 t6_src 0 {vddd*(floor(code/64)-2*floor(code/128))}
vt5 t5_src 0 {vddd*(floor(code/32)-2*floor(code/64))}
vt4 t4_src 0 {vddd*(floor(code/16)-2*floor(code/32))}
vt3 t3_src 0 {vddd*(floor(code/8)-2*floor(code/16))}
vt2 t2_src 0 {vddd*(floor(code/4)-2*floor(code/8))}
vt1 t1_src 0 {vddd*(floor(code/2)-2*floor(code/4))}
vt0 t0_src 0 {vddd*(code-2*floor(code/2))}
rt8 t8_src t8 1k
rt7 t7_src t7 1k
rt6 t6_src t6 1k
rt5 t5_src t5 1k
rt4 t4_src t4 1k
rt3 t3_src t3 1k
rt2 t2_src t2 1k
rt1 t1_src t1 1k
rt0 t0_src t0 1k

* BLOCKS
* The folding nodes are held at their working level, a source-drain voltage below VDDA.
xbias ibias speed pd pdb vcm vcn vcp vbcm itrim vdda vddd 0 pavleak_bias
xtrim t8 t7 t6 t5 t4 t3 t2 t1 t0 trimp trimn itrim pd pdb vdda vddd 0 pavleak_trim
vfp fold_p 0 {vdd-0.15}
vfn fold_n 0 {vdd-0.15}
vsp fold_p trimp 0
vsn fold_n trimn 0
.csparam t_release={trelease}
.csparam t_end={tstop}

.control
set num_threads=1
save i(vsp) i(vsn) v(itrim)
tran 5n $&t_end
let current = i(vsp) - i(vsn)
meas tran final find current at=$&t_end
let band = 0.01 * abs(final)
let error = abs(current - final)
meas tran t_out when error=$&band cross=last
let t_settle_us = (t_out - t_release) * 1e6
let final_ua = final * 1e6
print t_settle_us final_ua
.endc
.end
