.subckt pavleak_trim TRIM8 TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRIMP TRIMN ITRIM PD PDB VDDA VDDD VSS

* DECODE SUPPLY
* The trim pins keep their code in PD, and the 19 kit cells below leak several nA each at ff 105 C, more
* with their inputs high. PD therefore cuts their supply, which leaves every steering gate low there.
xhd VDDT PD VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u as=0.1700p ad=0.1700p ps=1.680u pd=1.680u $ header, short since a long PMOS leaks more; the static decode draws only leakage

* THERMOMETER DECODE OF TRIM8 TO TRIM6
* Several gates give the inverted level (names ending in n). Every line gets its complement from an inverter,
* so each steering pair sees full swing on both gates and its source sits at the same level in both states.
xu1 U1N TRIM8 TRIM7 TRIM6 VDDT VSS sg13g2_nor3_1
xu2 U2N TRIM8 TRIM7 VDDT VSS sg13g2_nor2_1
xu3 U3N TRIM7 TRIM6 TRIM8 VDDT VSS sg13g2_a21oi_1
xu5 U5N TRIM7 TRIM6 TRIM8 VDDT VSS sg13g2_o21ai_1
xu6 U6N TRIM8 TRIM7 VDDT VSS sg13g2_nand2_1
xu7 U7N TRIM8 TRIM7 TRIM6 VDDT VSS sg13g2_nand3_1
xi1 U1 U1N VDDT VSS sg13g2_inv_1
xi2 U2 U2N VDDT VSS sg13g2_inv_1
xi3 U3 U3N VDDT VSS sg13g2_inv_1
xi4 U4N TRIM8 VDDT VSS sg13g2_inv_1
xi5 U5 U5N VDDT VSS sg13g2_inv_1
xi6 U6 U6N VDDT VSS sg13g2_inv_1
xi7 U7 U7N VDDT VSS sg13g2_inv_1

* BINARY COMPLEMENTS
xc5 B5N TRIM5 VDDT VSS sg13g2_inv_1
xc4 B4N TRIM4 VDDT VSS sg13g2_inv_1
xc3 B3N TRIM3 VDDT VSS sg13g2_inv_1
xc2 B2N TRIM2 VDDT VSS sg13g2_inv_1
xc1 B1N TRIM1 VDDT VSS sg13g2_inv_1
xc0 B0N TRIM0 VDDT VSS sg13g2_inv_1

* REFERENCE
* Every source is a stack of one 0.5 um x 10 um unit under one 0.5 um x 1 um cascode finger, repeated, so
* the weights are exact finger counts. The cascode diode xdc lifts ITRIM by one cascode gate-source voltage,
* which holds every unit's drain at the reference diode's own level whatever the steering node does.
* The node between a unit and its cascode has no power-down pull: in PD both are off and the unit's own
* leakage holds it near VSS, while any device on it would add its leakage to that source's current, the
* same for one unit as for 64.
xdc ITRIM ITRIM RG VSS sg13_lv_nmos w=528u l=1u ng=1056 as=89.9300p ad=89.9300p ps=888.720u pd=888.720u $ 1056 cascode fingers, the same density as every source's cascode
xd RG RG VSS VSS sg13_lv_nmos w=528u l=10u ng=1056 as=89.9300p ad=89.9300p ps=888.720u pd=888.720u $ 1056 units at 3 uA, the density of 528 at 1.5 uA; twice the units carry twice the current, so the gate lines settle 1.5 times faster for a third more gate
xdpd RG PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.1700p ad=0.1700p ps=1.680u pd=1.680u $ gate line to VSS in PD
xipd ITRIM PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.1700p ad=0.1700p ps=1.680u pd=1.680u $ cascode gate line to VSS in PD

* WAKE KICK
* PDB rises at release and pushes the charge of both gate lines in through the cascode diode at once,
* which 1 uA alone takes over a microsecond to deliver. An overshoot drains fast through the diodes.
* Entering PD, the falling PDB pulls ITRIM below VSS for a moment, until xipd takes it back.
xck ITRIM PDB cap_cmim w=42u l=42u $ 2.7 pF, a third more than for 528 reference units, with the gate lines' charge

* SEGMENTS OF 64 UNITS
xs1 M1 RG VSS VSS sg13_lv_nmos w=32u l=10u ng=64 as=5.5250p ad=5.5250p ps=54.600u pd=54.600u $ 64 units, about 170 nA fast
xsc1 D1 ITRIM M1 VSS sg13_lv_nmos w=32u l=1u ng=64 as=5.5250p ad=5.5250p ps=54.600u pd=54.600u $ 64 cascode fingers
xs2 M2 RG VSS VSS sg13_lv_nmos w=32u l=10u ng=64 as=5.5250p ad=5.5250p ps=54.600u pd=54.600u $ 64 units
xsc2 D2 ITRIM M2 VSS sg13_lv_nmos w=32u l=1u ng=64 as=5.5250p ad=5.5250p ps=54.600u pd=54.600u $ 64 cascode fingers
xs3 M3 RG VSS VSS sg13_lv_nmos w=32u l=10u ng=64 as=5.5250p ad=5.5250p ps=54.600u pd=54.600u $ 64 units
xsc3 D3 ITRIM M3 VSS sg13_lv_nmos w=32u l=1u ng=64 as=5.5250p ad=5.5250p ps=54.600u pd=54.600u $ 64 cascode fingers
xs4 M4 RG VSS VSS sg13_lv_nmos w=32u l=10u ng=64 as=5.5250p ad=5.5250p ps=54.600u pd=54.600u $ 64 units
xsc4 D4 ITRIM M4 VSS sg13_lv_nmos w=32u l=1u ng=64 as=5.5250p ad=5.5250p ps=54.600u pd=54.600u $ 64 cascode fingers
xs5 M5 RG VSS VSS sg13_lv_nmos w=32u l=10u ng=64 as=5.5250p ad=5.5250p ps=54.600u pd=54.600u $ 64 units
xsc5 D5 ITRIM M5 VSS sg13_lv_nmos w=32u l=1u ng=64 as=5.5250p ad=5.5250p ps=54.600u pd=54.600u $ 64 cascode fingers
xs6 M6 RG VSS VSS sg13_lv_nmos w=32u l=10u ng=64 as=5.5250p ad=5.5250p ps=54.600u pd=54.600u $ 64 units
xsc6 D6 ITRIM M6 VSS sg13_lv_nmos w=32u l=1u ng=64 as=5.5250p ad=5.5250p ps=54.600u pd=54.600u $ 64 cascode fingers
xs7 M7 RG VSS VSS sg13_lv_nmos w=32u l=10u ng=64 as=5.5250p ad=5.5250p ps=54.600u pd=54.600u $ 64 units
xsc7 D7 ITRIM M7 VSS sg13_lv_nmos w=32u l=1u ng=64 as=5.5250p ad=5.5250p ps=54.600u pd=54.600u $ 64 cascode fingers
xp1 SP U1 D1 VSS sg13_lv_nmos w=1u l=0.13u as=0.3400p ad=0.3400p ps=2.680u pd=2.680u $ steering, short and small for low charge
xn1 SN U1N D1 VSS sg13_lv_nmos w=1u l=0.13u as=0.3400p ad=0.3400p ps=2.680u pd=2.680u $ steering
xp2 SP U2 D2 VSS sg13_lv_nmos w=1u l=0.13u as=0.3400p ad=0.3400p ps=2.680u pd=2.680u $ steering
xn2 SN U2N D2 VSS sg13_lv_nmos w=1u l=0.13u as=0.3400p ad=0.3400p ps=2.680u pd=2.680u $ steering
xp3 SP U3 D3 VSS sg13_lv_nmos w=1u l=0.13u as=0.3400p ad=0.3400p ps=2.680u pd=2.680u $ steering
xn3 SN U3N D3 VSS sg13_lv_nmos w=1u l=0.13u as=0.3400p ad=0.3400p ps=2.680u pd=2.680u $ steering
xp4 SP TRIM8 D4 VSS sg13_lv_nmos w=1u l=0.13u as=0.3400p ad=0.3400p ps=2.680u pd=2.680u $ steering
xn4 SN U4N D4 VSS sg13_lv_nmos w=1u l=0.13u as=0.3400p ad=0.3400p ps=2.680u pd=2.680u $ steering
xp5 SP U5 D5 VSS sg13_lv_nmos w=1u l=0.13u as=0.3400p ad=0.3400p ps=2.680u pd=2.680u $ steering
xn5 SN U5N D5 VSS sg13_lv_nmos w=1u l=0.13u as=0.3400p ad=0.3400p ps=2.680u pd=2.680u $ steering
xp6 SP U6 D6 VSS sg13_lv_nmos w=1u l=0.13u as=0.3400p ad=0.3400p ps=2.680u pd=2.680u $ steering
xn6 SN U6N D6 VSS sg13_lv_nmos w=1u l=0.13u as=0.3400p ad=0.3400p ps=2.680u pd=2.680u $ steering
xp7 SP U7 D7 VSS sg13_lv_nmos w=1u l=0.13u as=0.3400p ad=0.3400p ps=2.680u pd=2.680u $ steering
xn7 SN U7N D7 VSS sg13_lv_nmos w=1u l=0.13u as=0.3400p ad=0.3400p ps=2.680u pd=2.680u $ steering

* BINARY BITS
xb5 F5 RG VSS VSS sg13_lv_nmos w=16u l=10u ng=32 as=2.8050p ad=2.8050p ps=27.720u pd=27.720u $ 32 units
xbc5 E5 ITRIM F5 VSS sg13_lv_nmos w=16u l=1u ng=32 as=2.8050p ad=2.8050p ps=27.720u pd=27.720u $ 32 cascode fingers
xb4 F4 RG VSS VSS sg13_lv_nmos w=8u l=10u ng=16 as=1.4450p ad=1.4450p ps=14.280u pd=14.280u $ 16 units
xbc4 E4 ITRIM F4 VSS sg13_lv_nmos w=8u l=1u ng=16 as=1.4450p ad=1.4450p ps=14.280u pd=14.280u $ 16 cascode fingers
xb3 F3 RG VSS VSS sg13_lv_nmos w=4u l=10u ng=8 as=0.7650p ad=0.7650p ps=7.560u pd=7.560u $ 8 units
xbc3 E3 ITRIM F3 VSS sg13_lv_nmos w=4u l=1u ng=8 as=0.7650p ad=0.7650p ps=7.560u pd=7.560u $ 8 cascode fingers
xb2 F2 RG VSS VSS sg13_lv_nmos w=2u l=10u ng=4 as=0.4250p ad=0.4250p ps=4.200u pd=4.200u $ 4 units
xbc2 E2 ITRIM F2 VSS sg13_lv_nmos w=2u l=1u ng=4 as=0.4250p ad=0.4250p ps=4.200u pd=4.200u $ 4 cascode fingers
xb1 F1 RG VSS VSS sg13_lv_nmos w=1u l=10u ng=2 as=0.2550p ad=0.2550p ps=2.520u pd=2.520u $ 2 units
xbc1 E1 ITRIM F1 VSS sg13_lv_nmos w=1u l=1u ng=2 as=0.2550p ad=0.2550p ps=2.520u pd=2.520u $ 2 cascode fingers
xb0 F0 RG VSS VSS sg13_lv_nmos w=0.5u l=10u as=0.1700p ad=0.1700p ps=1.680u pd=1.680u $ 1 unit
xbc0 E0 ITRIM F0 VSS sg13_lv_nmos w=0.5u l=1u as=0.1700p ad=0.1700p ps=1.680u pd=1.680u $ 1 cascode finger
xq5 SP TRIM5 E5 VSS sg13_lv_nmos w=1u l=0.13u as=0.3400p ad=0.3400p ps=2.680u pd=2.680u $ steering
xr5 SN B5N E5 VSS sg13_lv_nmos w=1u l=0.13u as=0.3400p ad=0.3400p ps=2.680u pd=2.680u $ steering
xq4 SP TRIM4 E4 VSS sg13_lv_nmos w=1u l=0.13u as=0.3400p ad=0.3400p ps=2.680u pd=2.680u $ steering
xr4 SN B4N E4 VSS sg13_lv_nmos w=1u l=0.13u as=0.3400p ad=0.3400p ps=2.680u pd=2.680u $ steering
xq3 SP TRIM3 E3 VSS sg13_lv_nmos w=1u l=0.13u as=0.3400p ad=0.3400p ps=2.680u pd=2.680u $ steering
xr3 SN B3N E3 VSS sg13_lv_nmos w=1u l=0.13u as=0.3400p ad=0.3400p ps=2.680u pd=2.680u $ steering
xq2 SP TRIM2 E2 VSS sg13_lv_nmos w=1u l=0.13u as=0.3400p ad=0.3400p ps=2.680u pd=2.680u $ steering
xr2 SN B2N E2 VSS sg13_lv_nmos w=1u l=0.13u as=0.3400p ad=0.3400p ps=2.680u pd=2.680u $ steering
xq1 SP TRIM1 E1 VSS sg13_lv_nmos w=1u l=0.13u as=0.3400p ad=0.3400p ps=2.680u pd=2.680u $ steering
xr1 SN B1N E1 VSS sg13_lv_nmos w=1u l=0.13u as=0.3400p ad=0.3400p ps=2.680u pd=2.680u $ steering
xq0 SP TRIM0 E0 VSS sg13_lv_nmos w=1u l=0.13u as=0.3400p ad=0.3400p ps=2.680u pd=2.680u $ steering
xr0 SN B0N E0 VSS sg13_lv_nmos w=1u l=0.13u as=0.3400p ad=0.3400p ps=2.680u pd=2.680u $ steering

* FIXED UNIT
* One unit always flows into TRIMN, so code 256 leaves 256 units on each side.
xf FF RG VSS VSS sg13_lv_nmos w=0.5u l=10u as=0.1700p ad=0.1700p ps=1.680u pd=1.680u $ 1 unit
xfc EF ITRIM FF VSS sg13_lv_nmos w=0.5u l=1u as=0.1700p ad=0.1700p ps=1.680u pd=1.680u $ 1 cascode finger
xfs SN VDDT EF VSS sg13_lv_nmos w=1u l=0.13u as=0.3400p ad=0.3400p ps=2.680u pd=2.680u $ on while converting, matches the steering drop

* PD ON VDDA
* PD comes from the VDDD domain. With VDDA above VDDD it would leave the output PMOS partly on, and the
* array's cascodes then leak from the held folding nodes, so PD is inverted again from PDB on VDDA.
xlsp PDA PDB VDDA VDDA sg13_lv_pmos w=0.5u l=1u ng=1 as=0.1700p ad=0.1700p ps=1.680u pd=1.680u $ long and weak, as PDB from a lower VDDD leaves it partly on against xlsn while converting
xlsn PDA PDB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.1700p ad=0.1700p ps=1.680u pd=1.680u $ holds PDA low while converting

* OUTPUT SWITCHES
* The OTA holds its folding nodes at VDDA in PD. These cut the array off them there, since 528 um of
* cascode at zero gate voltage would otherwise leak about 5 uA from VDDA at ff 105 C. Each is a
* transmission gate: while the OTA slews, a folding node falls to about 0.25 V, where a PMOS alone turns
* off, and the array then pulled SP or SN to 0.07 V and took its charge back from the folding node at the
* end of the slew, which cost 62 ns of settling at ss -40 C. The NMOS half keeps the node followed there.
xop SP PDA TRIMP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3400p ad=0.3400p ps=2.680u pd=2.680u $ on while converting; PMOS, since the folding node sits near VDDA; 1 um, as it leaks in PD
xon SN PDA TRIMN VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3400p ad=0.3400p ps=2.680u pd=2.680u $ matched to xop
xopn SP PDB TRIMP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.1700p ad=0.1700p ps=1.680u pd=1.680u $ NMOS half for a folding node low in a slew; least width, as it leaks in PD
xonn SN PDB TRIMN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.1700p ad=0.1700p ps=1.680u pd=1.680u $ matched to xopn

.ends pavleak_trim
