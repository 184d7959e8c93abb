.subckt pavleak_cmfb OUTP OUTN CMC VCM VBCM P1 P1B P2 P2B PD PDB PREO VDDA VSS

* PRESET
* PRE is asserted by PD and held for 0.37 to 0.75 us after release, while the bias settles, so the sense
* caps store VCM - VBCM only once VBCM has reached its working level. A slow charge of DLY sets the
* time through a poly resistor: 0.37 us at fast to 0.75 us at slow_cold, where a weak PMOS ran from
* 0.24 us at fast, too short for VBCM, to 0.82 us at slow. The clock generator starts the phases only
* after PREO has fallen. Timer currents copied from the folding sources on VBCM and from the VCN diode
* were tried: the kick takes VBCM below its working level at release and VCN above its own, and the
* preset then ended within 0.1 us, before VBCM had settled.
* PD comes from the VDDD domain, so the PMOS on VDDA takes its gate from an inverter of PDB on VDDA.
xlsp PDA PDB VDDA VDDA sg13_lv_pmos w=0.5u l=1u ng=1 as=0.1700p ad=0.1700p ps=1.680u pd=1.680u $ long and weak, as PDB from a lower VDDD leaves it partly on against xlsn while converting
xlsn PDA PDB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.1700p ad=0.1700p ps=1.680u pd=1.680u $ holds PDA low while converting
xdch DLY PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.1700p ad=0.1700p ps=1.680u pd=1.680u $ empties DLY in PD
xden DS PDA VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.1700p ad=0.1700p ps=1.680u pd=1.680u $ stops the charge path in PD
xdr DS DLY VSS rhigh w=0.5u l=372u $ 1.1 Mohm; with 500 fF, 0.69 RC = 0.38 us to mid supply at 27 C; no current once DLY is full
xdcp DLY VSS cap_cmim w=18.3u l=18.3u $ 500 fF timing cap

* PRESET EDGES
* DLY crosses the first threshold slowly, so two more stages square the edge. The CMC switch opens first and
* the output switches three gate delays later, so the sense caps keep the charge they hold while the outputs
* are still clamped at VCM.
xpres PRES DLY VDDA VSS sg13g2_inv_1
xpresb PRESB PRES VDDA VSS sg13g2_inv_1
xpre PRE PRESB VDDA VSS sg13g2_inv_1
xpreb PREB PRE VDDA VSS sg13g2_inv_1
xpod1 POD1 PREB VDDA VSS sg13g2_inv_1
xpod2 POD2 POD1 VDDA VSS sg13g2_inv_1
xpreo PREO POD2 VDDA VSS sg13g2_inv_1
xpreob PREOB PREO VDDA VSS sg13g2_inv_1

* SENSE CAPS
xcsp OUTP CMC cap_cmim w=10u l=10u $ 150 fF, top plate on the output; the bottom plate on CMC adds under 5 fF to VSS
xcsn OUTN CMC cap_cmim w=10u l=10u $ 150 fF, matched to xcsp

* REFRESH CAPS
* Charged to VCM - VBCM in P2 and laid across the outputs and CMC in P1, so phi2 sees the sense caps alone.
xcrp RP RI cap_cmim w=7.07u l=7.07u $ 75 fF, a third of the error moves per refresh
xcrn RN RI cap_cmim w=7.07u l=7.07u $ 75 fF

* REFRESH SWITCHES
xn1 RP P1 OUTP VSS sg13_lv_nmos w=0.5u l=0.13u as=0.1700p ad=0.1700p ps=1.680u pd=1.680u $ small, 75 fF only
xp1 RP P1B OUTP VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.1700p ad=0.1700p ps=1.680u pd=1.680u $ small, 75 fF only
xn2 RN P1 OUTN VSS sg13_lv_nmos w=0.5u l=0.13u as=0.1700p ad=0.1700p ps=1.680u pd=1.680u $ small, 75 fF only
xp2 RN P1B OUTN VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.1700p ad=0.1700p ps=1.680u pd=1.680u $ small, 75 fF only
xn3 RI P1 CMC VSS sg13_lv_nmos w=0.5u l=0.13u as=0.1700p ad=0.1700p ps=1.680u pd=1.680u $ small, two 75 fF in series only
xp3 RI P1B CMC VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.1700p ad=0.1700p ps=1.680u pd=1.680u $ small, two 75 fF in series only
xn4 RP P2 VCM VSS sg13_lv_nmos w=0.5u l=0.13u as=0.1700p ad=0.1700p ps=1.680u pd=1.680u $ small, 75 fF only
xp4 RP P2B VCM VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.1700p ad=0.1700p ps=1.680u pd=1.680u $ small, 75 fF only
xn5 RN P2 VCM VSS sg13_lv_nmos w=0.5u l=0.13u as=0.1700p ad=0.1700p ps=1.680u pd=1.680u $ small, 75 fF only
xp5 RN P2B VCM VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.1700p ad=0.1700p ps=1.680u pd=1.680u $ small, 75 fF only
xn6 RI P2 VBCM VSS sg13_lv_nmos w=0.5u l=0.13u as=0.1700p ad=0.1700p ps=1.680u pd=1.680u $ small, two 75 fF in series only
xp6 RI P2B VBCM VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.1700p ad=0.1700p ps=1.680u pd=1.680u $ small, two 75 fF in series only

* PRESET LEVELS
* In PD and through the preset, these hold the refresh caps at their P2 levels, so RI follows VBCM as it
* settles. The phases start with phase 1 after the preset has ended, and P1 then lays a refresh cap charged
* to the working VBCM across CMC rather than one charged to VDDA in PD.
xn10 RP PRE VCM VSS sg13_lv_nmos w=0.5u l=0.13u as=0.1700p ad=0.1700p ps=1.680u pd=1.680u $ small, 75 fF only
xp10 RP PREB VCM VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.1700p ad=0.1700p ps=1.680u pd=1.680u $ small, 75 fF only
xn11 RN PRE VCM VSS sg13_lv_nmos w=0.5u l=0.13u as=0.1700p ad=0.1700p ps=1.680u pd=1.680u $ small, 75 fF only
xp11 RN PREB VCM VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.1700p ad=0.1700p ps=1.680u pd=1.680u $ small, 75 fF only
xn12 RI PRE VBCM VSS sg13_lv_nmos w=0.5u l=0.13u as=0.1700p ad=0.1700p ps=1.680u pd=1.680u $ passes VBCM near mid supply at ss -40 C
xp12 RI PREB VBCM VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.1700p ad=0.1700p ps=1.680u pd=1.680u $ passes VBCM at VDDA in PD

* PRESET SWITCHES
xn7 OUTP PREO VCM VSS sg13_lv_nmos w=8u l=0.6u as=2.7200p ad=2.7200p ps=16.680u pd=16.680u $ L 0.6u lowers the threshold, so it conducts at VCM at ss -40 C, where a 0.13u device is near cut-off and the outputs stood 17 mV off
xp7 OUTP PREOB VCM VDDA sg13_lv_pmos w=8u l=0.2u as=2.7200p ad=2.7200p ps=16.680u pd=16.680u $ PMOS half at mid supply, as the sampling switches
xn8 OUTN PREO VCM VSS sg13_lv_nmos w=8u l=0.6u as=2.7200p ad=2.7200p ps=16.680u pd=16.680u $ matched to xn7
xp8 OUTN PREOB VCM VDDA sg13_lv_pmos w=8u l=0.2u as=2.7200p ad=2.7200p ps=16.680u pd=16.680u $ matched to xp7
xn9 CMC PRE VBCM VSS sg13_lv_nmos w=8u l=0.6u as=2.7200p ad=2.7200p ps=16.680u pd=16.680u $ CMC to VBCM, which sits near mid supply at ss -40 C; L 0.6u for the lower threshold
xp9 CMC PREB VBCM VDDA sg13_lv_pmos w=8u l=0.2u as=2.7200p ad=2.7200p ps=16.680u pd=16.680u $ PMOS half

.ends pavleak_cmfb
