sc_ron: series on-resistance of the SC switches from a small DC current

* LEVELS
* The common level is swept over VCM +- 0.2 V, which holds both reference levels; each measured path
* carries the current set by 10 mV across it.
vlev lev 0 dc 0.55
vhi hi lev dc 5m
vlo lev lo dc 5m

* ENABLES
ven enh 0 dc {vddd}
ren enh eh 1k
vdis enl 0 dc 0
rdis enl el 1k

* SUPPLY
vdda vdda 0 dc {vdd}

* INSTANCE 1
r1inp lo a1inp 1k
va1inp a1inp p1inp dc 0
r1inn lo a1inn 1k
va1inn a1inn p1inn dc 0
r1vrefp hi a1vrefp 1k
va1vrefp a1vrefp p1vrefp dc 0
r1vrefn hi a1vrefn 1k
va1vrefn a1vrefn p1vrefn dc 0
r1vcm lev a1vcm 1k
va1vcm a1vcm p1vcm dc 0
r1xp lev a1xp 1k
va1xp a1xp p1xp dc 0
r1xn lev a1xn 1k
va1xn a1xn p1xn dc 0
r1outp lev a1outp 1k
va1outp a1outp p1outp dc 0
r1outn lev a1outn 1k
va1outn a1outn p1outn dc 0
x1 p1inp p1inn p1vrefp p1vrefn p1vcm p1xp p1xn p1outp p1outn
+ el eh el eh el eh el eh el eh eh el el eh el eh el eh eh el el eh vdda 0 pavleak_sc

* INSTANCE 2
r2inp lo a2inp 1k
va2inp a2inp p2inp dc 0
r2inn lo a2inn 1k
va2inn a2inn p2inn dc 0
r2vrefp hi a2vrefp 1k
va2vrefp a2vrefp p2vrefp dc 0
r2vrefn hi a2vrefn 1k
va2vrefn a2vrefn p2vrefn dc 0
r2vcm lev a2vcm 1k
va2vcm a2vcm p2vcm dc 0
r2xp lev a2xp 1k
va2xp a2xp p2xp dc 0
r2xn lev a2xn 1k
va2xn a2xn p2xn dc 0
r2outp lev a2outp 1k
va2outp a2outp p2outp dc 0
r2outn lev a2outn 1k
va2outn a2outn p2outn dc 0
x2 p2inp p2inn p2vrefp p2vrefn p2vcm p2xp p2xn p2outp p2outn
+ el eh el eh el eh el eh el eh el eh eh el el eh eh el el eh el eh vdda 0 pavleak_sc

* INSTANCE 3
r3inp lo a3inp 1k
va3inp a3inp p3inp dc 0
r3inn lo a3inn 1k
va3inn a3inn p3inn dc 0
r3vrefp lev a3vrefp 1k
va3vrefp a3vrefp p3vrefp dc 0
r3vrefn lev a3vrefn 1k
va3vrefn a3vrefn p3vrefn dc 0
r3vcm hi a3vcm 1k
va3vcm a3vcm p3vcm dc 0
r3xp lev a3xp 1k
va3xp a3xp p3xp dc 0
r3xn lev a3xn 1k
va3xn a3xn p3xn dc 0
r3outp lev a3outp 1k
va3outp a3outp p3outp dc 0
r3outn lev a3outn 1k
va3outn a3outn p3outn dc 0
x3 p3inp p3inn p3vrefp p3vrefn p3vcm p3xp p3xn p3outp p3outn
+ el eh eh el el eh el eh el eh el eh el eh eh el el eh el eh el eh vdda 0 pavleak_sc

* INSTANCE 4
r4inp hi a4inp 1k
va4inp a4inp p4inp dc 0
r4inn hi a4inn 1k
va4inn a4inn p4inn dc 0
r4vrefp lev a4vrefp 1k
va4vrefp a4vrefp p4vrefp dc 0
r4vrefn lev a4vrefn 1k
va4vrefn a4vrefn p4vrefn dc 0
r4vcm lo a4vcm 1k
va4vcm a4vcm p4vcm dc 0
r4xp lev a4xp 1k
va4xp a4xp p4xp dc 0
r4xn lev a4xn 1k
va4xn a4xn p4xn dc 0
r4outp lev a4outp 1k
va4outp a4outp p4outp dc 0
r4outn lev a4outn 1k
va4outn a4outn p4outn dc 0
x4 p4inp p4inn p4vrefp p4vrefn p4vcm p4xp p4xn p4outp p4outn
+ el eh el eh eh el eh el el eh el eh el eh el eh el eh el eh el eh vdda 0 pavleak_sc

* INSTANCE 5
* The right-plate and virtual-ground switches are NMOS only and see VCM alone, so they are measured there.
vc5 c5hi 0 dc 0.555
vg5 c5lo 0 dc 0.545
r5vcm c5hi a5vcm 1k
va5vcm a5vcm p5vcm dc 0
r5xp c5lo a5xp 1k
va5xp a5xp p5xp dc 0
r5xn c5lo a5xn 1k
va5xn a5xn p5xn dc 0
r5in lev p5in 1k
x5 p5in p5in p5in p5in p5vcm p5xp p5xn p5in p5in
+ eh el el eh el eh el eh eh el el eh el eh el eh el eh el eh el eh vdda 0 pavleak_sc

* INSTANCE 6
* Ci reset, with the OTA off and the outputs preset to VCM as they are in PD.
r6xn c5hi a6xn 1k
va6xn a6xn p6xn dc 0
r6op c5lo a6op 1k
va6op a6op p6op dc 0
r6in lev p6in 1k
x6 p6in p6in p6in p6in p6in p6in p6xn p6op p6in
+ el eh el eh el eh el eh el eh el eh el eh el eh el eh el eh eh el vdda 0 pavleak_sc

* Each instance leaves some cap plates with every switch open, by construction, so those nodes have no DC
* path. A 100 Gohm shunt on every node gives them one: the operating point of each sweep point then converges
* at once, where it fell to ngspice's transient fallback at most points, and the figures move by less than
* 0.04 % at every corner (5.5 pA from a node at VCM, against the microamps that each measured path carries).
.option rshunt=1e11

.control
set num_threads=1
dc vlev 0.35 0.75 0.025

* PER SWITCH
let ra_p = (v(p1vrefp) - v(x1.lpp)) / i(va1vrefp)
let tb_p = (v(x1.lpp) - v(p1inn)) / (-i(va1inn))
let ra_n = (v(p1vrefn) - v(x1.lpn)) / i(va1vrefn)
let tb_n = (v(x1.lpn) - v(p1inp)) / (-i(va1inp))
let rb_p = (v(p2vrefn) - v(x2.lpp)) / i(va2vrefn)
let ta_p = (v(x2.lpp) - v(p2inp)) / (-i(va2inp))
let rb_n = (v(p2vrefp) - v(x2.lpn)) / i(va2vrefp)
let ta_n = (v(x2.lpn) - v(p2inn)) / (-i(va2inn))
let g2_p = (v(p3vcm) - v(x3.lpp)) / (-i(va3inp))
let s_p = (v(x3.lpp) - v(p3inp)) / (-i(va3inp))
let g2_n = (v(p3vcm) - v(x3.lpn)) / (-i(va3inn))
let s_n = (v(x3.lpn) - v(p3inn)) / (-i(va3inn))
let r1_p = (v(p5vcm) - v(x5.rpp)) / (-i(va5xn))
let v2_p = (v(x5.rpp) - v(p5xn)) / (-i(va5xn))
let r1_n = (v(p5vcm) - v(x5.rpn)) / (-i(va5xp))
let v2_n = (v(x5.rpn) - v(p5xp)) / (-i(va5xp))
let x_p = (v(p4inn) - v(x4.lpp)) / i(va4inn)
let g1_p = (v(x4.lpp) - v(p4vcm)) / i(va4inn)
let x_n = (v(p4inp) - v(x4.lpn)) / i(va4inp)
let g1_n = (v(x4.lpn) - v(p4vcm)) / i(va4inp)
let rst_p = (v(p6xn) - v(p6op)) / i(va6xn)

* WORST LEG AT EACH LEVEL
let m1 = (ra_p + rb_p + abs(ra_p - rb_p)) / 2
let m2 = (ta_p + tb_p + abs(ta_p - tb_p)) / 2
let m3 = (m1 + m2 + abs(m1 - m2)) / 2
let dac_p = (m3 + g2_p + abs(m3 - g2_p)) / 2
let m1 = (ra_n + rb_n + abs(ra_n - rb_n)) / 2
let m2 = (ta_n + tb_n + abs(ta_n - tb_n)) / 2
let m3 = (m1 + m2 + abs(m1 - m2)) / 2
let dac_n = (m3 + g2_n + abs(m3 - g2_n)) / 2
let phi2_p = dac_p + v2_p
let phi2_n = dac_n + v2_n
let phi2 = (phi2_p + phi2_n + abs(phi2_p - phi2_n)) / 2
let m1 = (s_p + x_p + abs(s_p - x_p)) / 2
let in_p = (m1 + g1_p + abs(m1 - g1_p)) / 2
let m1 = (s_n + x_n + abs(s_n - x_n)) / 2
let in_n = (m1 + g1_n + abs(m1 - g1_n)) / 2
let phi1_p = in_p + r1_p
let phi1_n = in_n + r1_n
let phi1 = (phi1_p + phi1_n + abs(phi1_p - phi1_n)) / 2

* FIGURES
let phi2_kohm = vecmax(phi2) / 1k
let phi1_kohm = vecmax(phi1) / 1k
let dac_kohm = vecmax((dac_p + dac_n + abs(dac_p - dac_n)) / 2) / 1k
let vg_kohm = vecmax((v2_p + v2_n + abs(v2_p - v2_n)) / 2) / 1k
let reset_kohm = vecmax(rst_p) / 1k
echo phi2_kohm = $&phi2_kohm
echo phi1_kohm = $&phi1_kohm
echo dac_kohm = $&dac_kohm
echo vg_kohm = $&vg_kohm
echo reset_kohm = $&reset_kohm
.endc
.end
