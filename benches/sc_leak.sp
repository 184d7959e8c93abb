sc_leak: leakage into the virtual grounds in either phase, outputs at the ends of their range

* SUPPLIES AND LEVELS
* Outputs and inputs sit at the ends of the +-0.4 V differential range, the virtual grounds at VCM.
vdda vdda 0 dc {vdd}
vcm cmsrc 0 dc 0.55
rcm cmsrc cm 1k
vrp refpsrc 0 dc 0.675
rrp refpsrc refp 1k
vrn refnsrc 0 dc 0.425
rrn refnsrc refn 1k
vip inpsrc 0 dc 0.75
rip inpsrc inp 1k
vin innsrc 0 dc 0.35
rin innsrc inn 1k
vop outpsrc 0 dc 0.75
rop outpsrc outp 1k
von outnsrc 0 dc 0.35
ron outnsrc outn 1k
vgn gndsrc 0 dc 0.55

* ENABLES
ven enh 0 dc {vdd}
ren enh eh 1k
vdis enl 0 dc 0
rdis enl el 1k

* PHI1, CI HOLDS THE OUTPUT
r1xn gndsrc a1xn 1k
va1xn a1xn xn1 dc 0
r1xp gndsrc a1xp 1k
va1xp a1xp xp1 dc 0
x1 inp inn refp refn cm xp1 xn1 outp outn eh el eh el el eh el eh el eh el eh el eh el eh el eh el eh
+ el eh vdda 0 pavleak_sc

* PHI2, REFERENCE APPLIED
r2xn gndsrc a2xn 1k
va2xn a2xn xn2 dc 0
r2xp gndsrc a2xp 1k
va2xp a2xp xp2 dc 0
x2 inp inn refp refn cm xp2 xn2 outp outn el eh el eh el eh el eh eh el eh el el eh el eh el eh el eh
+ el eh vdda 0 pavleak_sc

.save i(va1xn) i(va1xp) i(va2xn) i(va2xp)

.control
set num_threads=1
tran 10n 2u
meas tran i1n avg i(va1xn) from=1u to=2u
meas tran i1p avg i(va1xp) from=1u to=2u
meas tran i2n avg i(va2xn) from=1u to=2u
meas tran i2p avg i(va2xp) from=1u to=2u
let phi1_pa = 1e12 * max(abs(i1n), abs(i1p))
let phi2_pa = 1e12 * max(abs(i2n), abs(i2p))
let diff_pa = 1e12 * max(abs(i1n - i1p), abs(i2n - i2p))
echo phi1_pa = $&phi1_pa
echo phi2_pa = $&phi2_pa
echo diff_pa = $&diff_pa
.endc
.end
