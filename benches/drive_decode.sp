drive_decode: every input state of the switch drivers, loaded by the SC network

* SUPPLIES
vdda vdda 0 dc {vdd}
vddd vddd 0 dc {vddd}

* INPUT COUNTER
* Each input is one bit of a binary count with 40 ns per state, so 1024 states cover every combination of
* the phases, BIT, both codes and PD. Edges start 5 ns into a state and the state is read at its end.
* PD is the one inverted bit, so the run starts in power-down, where every node has a DC path.
vb0 s0 0 pulse(0 {vddd} 45n 2n 2n 38n 80n)
vb1 s1 0 pulse(0 {vddd} 85n 2n 2n 78n 160n)
vb2 s2 0 pulse(0 {vddd} 165n 2n 2n 158n 320n)
vb3 s3 0 pulse(0 {vddd} 325n 2n 2n 318n 640n)
vb4 s4 0 pulse(0 {vddd} 645n 2n 2n 638n 1280n)
vb5 s5 0 pulse(0 {vddd} 1285n 2n 2n 1278n 2560n)
vb6 s6 0 pulse(0 {vddd} 2565n 2n 2n 2558n 5120n)
vb7 s7 0 pulse(0 {vddd} 5125n 2n 2n 5118n 10240n)
vb8 s8 0 pulse(0 {vddd} 10245n 2n 2n 10238n 20480n)
vb9 s9 0 pulse({vddd} 0 20485n 2n 2n 20478n 40960n)
r0 s0 ph1 1k
r1 s1 ph1d 1k
r2 s2 ph2 1k
r3 s3 ph2d 1k
r4 s4 bit 1k
r5 s5 si1 1k
r6 s6 si0 1k
r7 s7 sr1 1k
r8 s8 sr0 1k
r9 s9 pd 1k

* ANALOG LEVELS FOR THE SWITCHES
vcm cm 0 dc 0.55
vrp refp 0 dc 0.675
vrn refn 0 dc 0.425

* DRIVERS AND THEIR LOADS
xdrv ph1 ph1d ph2 ph2d bit si1 si0 sr1 sr0 pd e1r e1rb e1s e1sb e1x e1xb e1g e1gb e2v e2vb e2ra e2rab
+ e2rb e2rbb e2g e2gb e2ta e2tab e2tb e2tbb rst rstb p1 p1b p2 p2b pdx pdxb vddd 0 pavleak_drive
xsc cm cm refp refn cm cm cm cm cm e1r e1rb e1s e1sb e1x e1xb e1g e1gb e2v e2vb e2ra e2rab
+ e2rb e2rbb e2g e2gb e2ta e2tab e2tb e2tbb rst rstb vdda 0 pavleak_sc
* CMFB phases and the PD lines go to other blocks; estimated gate and wire loads stand in.
xlp1 p1 0 cparasitic c=20f
xlp1b p1b 0 cparasitic c=20f
xlp2 p2 0 cparasitic c=20f
xlp2b p2b 0 cparasitic c=20f
xlpdx pdx 0 cparasitic c=30f
xlpdxb pdxb 0 cparasitic c=30f

.save v(vddd) v(ph1) v(ph1d) v(ph2) v(ph2d) v(bit) v(si1) v(si0) v(sr1) v(sr0) v(pd) v(e1r) v(e1rb)
+ v(e1s) v(e1sb) v(e1x) v(e1xb) v(e1g) v(e1gb) v(e2v) v(e2vb) v(e2ra) v(e2rab) v(e2rb) v(e2rbb) v(e2g)
+ v(e2gb) v(e2ta) v(e2tab) v(e2tb) v(e2tbb) v(rst) v(rstb) v(p1) v(p1b) v(p2) v(p2b) v(pdx) v(pdxb)

.control
set num_threads=1
tran 40n 40.96u
linearize
set wr_singlescale
set wr_vecnames
wrdata drive_decode.txt v(vddd) v(ph1) v(ph1d) v(ph2) v(ph2d) v(bit) v(si1) v(si0) v(sr1) v(sr0) v(pd) v(e1r) v(e1rb) v(e1s) v(e1sb) v(e1x) v(e1xb) v(e1g) v(e1gb) v(e2v) v(e2vb) v(e2ra) v(e2rab) v(e2rb) v(e2rbb) v(e2g) v(e2gb) v(e2ta) v(e2tab) v(e2tb) v(e2tbb) v(rst) v(rstb) v(p1) v(p1b) v(p2) v(p2b) v(pdx) v(pdxb)
.endc
.end
