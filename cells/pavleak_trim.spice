.subckt pavleak_trim TRIM8 TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRIMP TRIMN ITRIM PD PDB VDDA VDDD VSS

* THERMOMETER DECODE OF TRIM8 TO TRIM6
* Several gates give the inverted level (names ending in n). Every line gets its complement from an inverter,
* so each steering pair sees full swing on both gates and its source sits at the same level in both states.
xu1 U1N TRIM8 TRIM7 TRIM6 VDDD VSS sg13g2_nor3_1
xu2 U2N TRIM8 TRIM7 VDDD VSS sg13g2_nor2_1
xu3 U3N TRIM7 TRIM6 TRIM8 VDDD VSS sg13g2_a21oi_1
xu5 U5N TRIM7 TRIM6 TRIM8 VDDD VSS sg13g2_o21ai_1
xu6 U6N TRIM8 TRIM7 VDDD VSS sg13g2_nand2_1
xu7 U7N TRIM8 TRIM7 TRIM6 VDDD VSS sg13g2_nand3_1
xi1 U1 U1N VDDD VSS sg13g2_inv_1
xi2 U2 U2N VDDD VSS sg13g2_inv_1
xi3 U3 U3N VDDD VSS sg13g2_inv_1
xi4 U4N TRIM8 VDDD VSS sg13g2_inv_1
xi5 U5 U5N VDDD VSS sg13g2_inv_1
xi6 U6 U6N VDDD VSS sg13g2_inv_1
xi7 U7 U7N VDDD VSS sg13g2_inv_1

* BINARY COMPLEMENTS
xc5 B5N TRIM5 VDDD VSS sg13g2_inv_1
xc4 B4N TRIM4 VDDD VSS sg13g2_inv_1
xc3 B3N TRIM3 VDDD VSS sg13g2_inv_1
xc2 B2N TRIM2 VDDD VSS sg13g2_inv_1
xc1 B1N TRIM1 VDDD VSS sg13g2_inv_1
xc0 B0N TRIM0 VDDD VSS sg13g2_inv_1

* REFERENCE
* Every source is built from fingers of one 0.5 um x 10 um unit, so the weights are exact finger counts.
xd ITRIM ITRIM US VSS sg13_lv_nmos w=320u l=10u ng=640 as=54.4850p ad=54.4850p ps=538.440u pd=538.440u $ 640 units, so the 512 steered units carry 0.8 of ITRIM; sets the range near 6.6 mV at slow_cold
xdpd ITRIM PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.1700p ad=0.1700p ps=1.680u pd=1.680u $ ITRIM gate to VSS in PD
xsw US PDB VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.3600p ad=1.3600p ps=8.680u pd=8.680u $ series PD device of the whole array, 2 uA at a few mV

* SEGMENTS OF 64 UNITS
xs1 D1 ITRIM US VSS sg13_lv_nmos w=32u l=10u ng=64 as=5.5250p ad=5.5250p ps=54.600u pd=54.600u $ 64 units, 125 nA fast
xs2 D2 ITRIM US VSS sg13_lv_nmos w=32u l=10u ng=64 as=5.5250p ad=5.5250p ps=54.600u pd=54.600u $ 64 units
xs3 D3 ITRIM US VSS sg13_lv_nmos w=32u l=10u ng=64 as=5.5250p ad=5.5250p ps=54.600u pd=54.600u $ 64 units
xs4 D4 ITRIM US VSS sg13_lv_nmos w=32u l=10u ng=64 as=5.5250p ad=5.5250p ps=54.600u pd=54.600u $ 64 units
xs5 D5 ITRIM US VSS sg13_lv_nmos w=32u l=10u ng=64 as=5.5250p ad=5.5250p ps=54.600u pd=54.600u $ 64 units
xs6 D6 ITRIM US VSS sg13_lv_nmos w=32u l=10u ng=64 as=5.5250p ad=5.5250p ps=54.600u pd=54.600u $ 64 units
xs7 D7 ITRIM US VSS sg13_lv_nmos w=32u l=10u ng=64 as=5.5250p ad=5.5250p ps=54.600u pd=54.600u $ 64 units
xp1 TRIMP U1 D1 VSS sg13_lv_nmos w=1u l=0.13u as=0.3400p ad=0.3400p ps=2.680u pd=2.680u $ steering, short and small for low charge
xn1 TRIMN U1N D1 VSS sg13_lv_nmos w=1u l=0.13u as=0.3400p ad=0.3400p ps=2.680u pd=2.680u $ steering
xp2 TRIMP U2 D2 VSS sg13_lv_nmos w=1u l=0.13u as=0.3400p ad=0.3400p ps=2.680u pd=2.680u $ steering
xn2 TRIMN U2N D2 VSS sg13_lv_nmos w=1u l=0.13u as=0.3400p ad=0.3400p ps=2.680u pd=2.680u $ steering
xp3 TRIMP U3 D3 VSS sg13_lv_nmos w=1u l=0.13u as=0.3400p ad=0.3400p ps=2.680u pd=2.680u $ steering
xn3 TRIMN U3N D3 VSS sg13_lv_nmos w=1u l=0.13u as=0.3400p ad=0.3400p ps=2.680u pd=2.680u $ steering
xp4 TRIMP TRIM8 D4 VSS sg13_lv_nmos w=1u l=0.13u as=0.3400p ad=0.3400p ps=2.680u pd=2.680u $ steering
xn4 TRIMN U4N D4 VSS sg13_lv_nmos w=1u l=0.13u as=0.3400p ad=0.3400p ps=2.680u pd=2.680u $ steering
xp5 TRIMP U5 D5 VSS sg13_lv_nmos w=1u l=0.13u as=0.3400p ad=0.3400p ps=2.680u pd=2.680u $ steering
xn5 TRIMN U5N D5 VSS sg13_lv_nmos w=1u l=0.13u as=0.3400p ad=0.3400p ps=2.680u pd=2.680u $ steering
xp6 TRIMP U6 D6 VSS sg13_lv_nmos w=1u l=0.13u as=0.3400p ad=0.3400p ps=2.680u pd=2.680u $ steering
xn6 TRIMN U6N D6 VSS sg13_lv_nmos w=1u l=0.13u as=0.3400p ad=0.3400p ps=2.680u pd=2.680u $ steering
xp7 TRIMP U7 D7 VSS sg13_lv_nmos w=1u l=0.13u as=0.3400p ad=0.3400p ps=2.680u pd=2.680u $ steering
xn7 TRIMN U7N D7 VSS sg13_lv_nmos w=1u l=0.13u as=0.3400p ad=0.3400p ps=2.680u pd=2.680u $ steering

* BINARY BITS
xb5 E5 ITRIM US VSS sg13_lv_nmos w=16u l=10u ng=32 as=2.8050p ad=2.8050p ps=27.720u pd=27.720u $ 32 units
xb4 E4 ITRIM US VSS sg13_lv_nmos w=8u l=10u ng=16 as=1.4450p ad=1.4450p ps=14.280u pd=14.280u $ 16 units
xb3 E3 ITRIM US VSS sg13_lv_nmos w=4u l=10u ng=8 as=0.7650p ad=0.7650p ps=7.560u pd=7.560u $ 8 units
xb2 E2 ITRIM US VSS sg13_lv_nmos w=2u l=10u ng=4 as=0.4250p ad=0.4250p ps=4.200u pd=4.200u $ 4 units
xb1 E1 ITRIM US VSS sg13_lv_nmos w=1u l=10u ng=2 as=0.2550p ad=0.2550p ps=2.520u pd=2.520u $ 2 units
xb0 E0 ITRIM US VSS sg13_lv_nmos w=0.5u l=10u as=0.1700p ad=0.1700p ps=1.680u pd=1.680u $ 1 unit, 2 nA fast
xq5 TRIMP TRIM5 E5 VSS sg13_lv_nmos w=1u l=0.13u as=0.3400p ad=0.3400p ps=2.680u pd=2.680u $ steering
xr5 TRIMN B5N E5 VSS sg13_lv_nmos w=1u l=0.13u as=0.3400p ad=0.3400p ps=2.680u pd=2.680u $ steering
xq4 TRIMP TRIM4 E4 VSS sg13_lv_nmos w=1u l=0.13u as=0.3400p ad=0.3400p ps=2.680u pd=2.680u $ steering
xr4 TRIMN B4N E4 VSS sg13_lv_nmos w=1u l=0.13u as=0.3400p ad=0.3400p ps=2.680u pd=2.680u $ steering
xq3 TRIMP TRIM3 E3 VSS sg13_lv_nmos w=1u l=0.13u as=0.3400p ad=0.3400p ps=2.680u pd=2.680u $ steering
xr3 TRIMN B3N E3 VSS sg13_lv_nmos w=1u l=0.13u as=0.3400p ad=0.3400p ps=2.680u pd=2.680u $ steering
xq2 TRIMP TRIM2 E2 VSS sg13_lv_nmos w=1u l=0.13u as=0.3400p ad=0.3400p ps=2.680u pd=2.680u $ steering
xr2 TRIMN B2N E2 VSS sg13_lv_nmos w=1u l=0.13u as=0.3400p ad=0.3400p ps=2.680u pd=2.680u $ steering
xq1 TRIMP TRIM1 E1 VSS sg13_lv_nmos w=1u l=0.13u as=0.3400p ad=0.3400p ps=2.680u pd=2.680u $ steering
xr1 TRIMN B1N E1 VSS sg13_lv_nmos w=1u l=0.13u as=0.3400p ad=0.3400p ps=2.680u pd=2.680u $ steering
xq0 TRIMP TRIM0 E0 VSS sg13_lv_nmos w=1u l=0.13u as=0.3400p ad=0.3400p ps=2.680u pd=2.680u $ steering
xr0 TRIMN B0N E0 VSS sg13_lv_nmos w=1u l=0.13u as=0.3400p ad=0.3400p ps=2.680u pd=2.680u $ steering

* FIXED UNIT
* One unit always flows into TRIMN, so code 256 leaves 256 units on each side.
xf EF ITRIM US VSS sg13_lv_nmos w=0.5u l=10u as=0.1700p ad=0.1700p ps=1.680u pd=1.680u $ 1 unit
xfs TRIMN VDDD EF VSS sg13_lv_nmos w=1u l=0.13u as=0.3400p ad=0.3400p ps=2.680u pd=2.680u $ always on, matches the steering drop

* WIRE LOADS
xcwp TRIMP VSS cparasitic c=5f $ route to the OTA folding node
xcwn TRIMN VSS cparasitic c=5f $ route to the OTA folding node
.ends pavleak_trim
