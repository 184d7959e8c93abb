CMFB preset length after release from power-down, fast mode
.param speed=1 trelease=0.5u tstop=2.5u

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vvcm vcm_src 0 0.55
rvcm vcm_src vcm 1k
ib vdda ibias 1u
rib ibias 0 10meg
vspeed speed_src 0 {speed*vddd}
rspeed speed_src speed 1k
vpd pd_src 0 pwl(0 {vddd} {trelease} {vddd} {trelease+2n} 0)
rpd pd_src pd 1k
xpdb pdb pd vddd 0 sg13g2_inv_1

* PHASES
* The phases stay off, as the clock generator holds them until the preset ends.
vlo lo_src 0 0
rlo lo_src lo 1k
vhi hi_src 0 {vdd}
rhi hi_src hi 1k

* BLOCKS
xbias ibias speed pd pdb vcm vcn vcp vbcm itrim vdda vddd 0 pavleak_bias
xota vcm vcm outp outn cmc trimp trimn ibias vcn vcp pd pdb vdda 0 pavleak_ota
xcmfb outp outn cmc vcm vbcm lo hi lo hi pd pdb hold vdda 0 pavleak_cmfb
xload hold_b hold vddd 0 sg13g2_inv_1
.csparam t_release={trelease}
.csparam t_end={tstop}
.csparam vddd_half={vddd/2}
.csparam vdda_half={vdd/2}

.control
set num_threads=1
save v(pd) v(hold)
tran 2n $&t_end
meas tran t_pd when v(pd)=$&vddd_half fall=1
meas tran t_hold when v(hold)=$&vdda_half fall=1
let preset_us = (t_hold - t_pd) * 1e6
print preset_us
.endc
.end
