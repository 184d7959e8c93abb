.subckt pavleak_sc INP INN VREFP VREFN VCM XP XN OUTP OUTN E1R E1RB E1S E1SB E1X E1XB E1G E1GB E2V E2VB E2RA
+ E2RAB E2RB E2RBB E2G E2GB E2TA E2TAB E2TB E2TBB RST RSTB VDDA VSS

* SAMPLING CAPACITORS P SIDE
* Bottom plates (MINUS) face the switches on the left plate, so their substrate parasitic never loads the virtual ground.
xcsp1 RPP LPP cap_cmim w=12.86u l=12.86u $ 250 fF unit, 4 units for Cs = 1 pF
xcsp2 RPP LPP cap_cmim w=12.86u l=12.86u $ 250 fF unit
xcsp3 RPP LPP cap_cmim w=12.86u l=12.86u $ 250 fF unit
xcsp4 RPP LPP cap_cmim w=12.86u l=12.86u $ 250 fF unit

* SAMPLING CAPACITORS N SIDE
xcsn1 RPN LPN cap_cmim w=12.86u l=12.86u $ 250 fF unit, 4 units for Cs = 1 pF
xcsn2 RPN LPN cap_cmim w=12.86u l=12.86u $ 250 fF unit
xcsn3 RPN LPN cap_cmim w=12.86u l=12.86u $ 250 fF unit
xcsn4 RPN LPN cap_cmim w=12.86u l=12.86u $ 250 fF unit

* INTEGRATING CAPACITORS
* The P-side Ci runs from the OTA's inverting input to OUTP, with its bottom plate on the output.
xcip1 XN OUTP cap_cmim w=12.86u l=12.86u $ 250 fF unit, 4 units for Ci = 1 pF
xcip2 XN OUTP cap_cmim w=12.86u l=12.86u $ 250 fF unit
xcip3 XN OUTP cap_cmim w=12.86u l=12.86u $ 250 fF unit
xcip4 XN OUTP cap_cmim w=12.86u l=12.86u $ 250 fF unit
xcin1 XP OUTN cap_cmim w=12.86u l=12.86u $ 250 fF unit, 4 units for Ci = 1 pF
xcin2 XP OUTN cap_cmim w=12.86u l=12.86u $ 250 fF unit
xcin3 XP OUTN cap_cmim w=12.86u l=12.86u $ 250 fF unit
xcin4 XP OUTN cap_cmim w=12.86u l=12.86u $ 250 fF unit


* RIGHT PLATES TO VCM IN PHI1
* The right plates only ever sit at VCM, so NMOS alone conducts. A PMOS here would add its n-well junction,
* about 13 pA per um at 105 C, to the virtual ground in phi2. E1RB is not needed.
xn1rp RPP E1R VCM VSS sg13_lv_nmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 7 kohm at 0.55 V and ss -40 C, phi1 path budget is 50 kohm; L 0.3u lowers the threshold
xn1rn RPN E1R VCM VSS sg13_lv_nmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ matched to the P side

* INPUT MUX IN PHI1
xn1sp LPP E1S INP VSS sg13_lv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 9 kohm worst as a pair; L 0.6u lowers the NMOS threshold at 0.55 V
xp1sp LPP E1SB INP VDDA sg13_lv_pmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ PMOS half, carries the upper levels
xn1sn LPN E1S INN VSS sg13_lv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matched to the P side
xp1sn LPN E1SB INN VDDA sg13_lv_pmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matched to the P side
xn1xp LPP E1X INN VSS sg13_lv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ crossed input, same as straight
xp1xp LPP E1XB INN VDDA sg13_lv_pmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ crossed input
xn1xn LPN E1X INP VSS sg13_lv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ crossed input
xp1xn LPN E1XB INP VDDA sg13_lv_pmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ crossed input
xn1gp LPP E1G VCM VSS sg13_lv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ grounded input, same as straight
xp1gp LPP E1GB VCM VDDA sg13_lv_pmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ grounded input
xn1gn LPN E1G VCM VSS sg13_lv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ grounded input
xp1gn LPN E1GB VCM VDDA sg13_lv_pmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ grounded input

* RIGHT PLATES TO THE VIRTUAL GROUNDS IN PHI2
* This switch opens first at the end of phi2, so its charge is signal independent and equal on both sides.
* It is NMOS only for the same leakage reason as the right-plate switch, and E2VB is not needed. No dummy is
* placed: a dummy is on in phi1, and its gate current (about 100 pA per um2 at ff 1.32 V) would flow into
* the virtual ground while Ci holds the output.
xn2vp RPP E2V XN VSS sg13_lv_nmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 1.7 kohm at 0.55 V and ss -40 C, a third of the 5 kohm phi2 budget; small gate area because its gate current flows into the virtual ground in phi2
xn2vn RPN E2V XP VSS sg13_lv_nmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ matched to the P side

* DAC AND TEST MUX IN PHI2
xn2ap LPP E2RA VREFP VSS sg13_lv_nmos w=10u l=0.6u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 1.7 kohm worst from 0.35 to 0.75 V, other half of the phi2 budget
xp2ap LPP E2RAB VREFP VDDA sg13_lv_pmos w=10u l=0.2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ PMOS half, carries VREFP
xn2an LPN E2RA VREFN VSS sg13_lv_nmos w=10u l=0.6u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ same size on every DAC leg
xp2an LPN E2RAB VREFN VDDA sg13_lv_pmos w=10u l=0.2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ same size on every DAC leg
xn2bp LPP E2RB VREFN VSS sg13_lv_nmos w=10u l=0.6u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ BIT = 0 leg
xp2bp LPP E2RBB VREFN VDDA sg13_lv_pmos w=10u l=0.2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ BIT = 0 leg
xn2bn LPN E2RB VREFP VSS sg13_lv_nmos w=10u l=0.6u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ BIT = 0 leg
xp2bn LPN E2RBB VREFP VDDA sg13_lv_pmos w=10u l=0.2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ BIT = 0 leg
xn2gp LPP E2G VCM VSS sg13_lv_nmos w=10u l=0.6u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ zeroed feedback, VCM sits at the worst level of the gate
xp2gp LPP E2GB VCM VDDA sg13_lv_pmos w=10u l=0.2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ zeroed feedback
xn2gn LPN E2G VCM VSS sg13_lv_nmos w=10u l=0.6u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ zeroed feedback
xp2gn LPN E2GB VCM VDDA sg13_lv_pmos w=10u l=0.2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ zeroed feedback
xn2tap LPP E2TA INP VSS sg13_lv_nmos w=10u l=0.6u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ test level as reference, BIT = 1
xp2tap LPP E2TAB INP VDDA sg13_lv_pmos w=10u l=0.2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ test level, BIT = 1
xn2tan LPN E2TA INN VSS sg13_lv_nmos w=10u l=0.6u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ test level, BIT = 1
xp2tan LPN E2TAB INN VDDA sg13_lv_pmos w=10u l=0.2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ test level, BIT = 1
xn2tbp LPP E2TB INN VSS sg13_lv_nmos w=10u l=0.6u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ test level, BIT = 0
xp2tbp LPP E2TBB INN VDDA sg13_lv_pmos w=10u l=0.2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ test level, BIT = 0
xn2tbn LPN E2TB INP VSS sg13_lv_nmos w=10u l=0.6u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ test level, BIT = 0
xp2tbn LPN E2TBB INP VDDA sg13_lv_pmos w=10u l=0.2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ test level, BIT = 0

* CI RESET, T SWITCH PER SIDE
* While the reset is open the middle node is held at VCM, so the switch on the virtual ground sees almost no
* drain-source voltage and its leakage at 105 C stays far below 1 pA.
xnrp1 XN RST MP VSS sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NMOS only on the virtual ground, which stays near VCM; L 0.3u conducts there at ss -40 C
xnrp2 MP RST OUTP VSS sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ output half of the T switch
xprp2 MP RSTB OUTP VDDA sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ output half of the T switch
xnrp3 MP RSTB VCM VSS sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clamps the middle node while converting
xprp3 MP RST VCM VDDA sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clamp, PMOS half
xnrn1 XP RST MN VSS sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matched to the P side
xnrn2 MN RST OUTN VSS sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matched to the P side
xprn2 MN RSTB OUTN VDDA sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matched to the P side
xnrn3 MN RSTB VCM VSS sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matched to the P side
xprn3 MN RST VCM VDDA sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matched to the P side

.ends pavleak_sc
