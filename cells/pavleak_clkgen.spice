.subckt pavleak_clkgen CLK PD PH1 PH1D PH2 PH2D STROBE VDDD VSS

* CLOCK GATE
* CLK reaches this one NAND only, so nothing behind it toggles in PD.
xnpd PDB PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static, minimum useful width for low leakage
xppd PDB PD VDDD VDDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ L 0.2u leaks a quarter of the 0.13u device when hot
xncg1 CG CLK NCG VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NAND stack, sized for a clean CLK threshold
xncg2 NCG PDB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NAND stack
xpcg1 CG CLK VDDD VDDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NAND pull-up
xpcg2 CG PDB VDDD VDDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NAND pull-up
xnc C CG VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ gated clock for phase 2
xpc C CG VDDD VDDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ gated clock for phase 2

* NON-OVERLAP GATES
* Each phase starts only after the other phase's delayed copy has fallen.
xnn11 N1 CG VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ NOR2 pull-down
xnn12 N1 PH2D VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ NOR2 pull-down
xpn11 PN1 PH2D VDDD VDDD sg13_lv_pmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ stack drives the delay resistor, a few kohm against 47 kohm
xpn12 N1 CG PN1 VDDD sg13_lv_pmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ NOR2 stack
xnn21 N2 C VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ NOR3 pull-down
xnn22 N2 PH1D VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ NOR3 pull-down
xnn23 N2 PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ NOR3 pull-down, holds phase 2 low in PD
xpn21 PN21 PD VDDD VDDD sg13_lv_pmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ three-high stack, wider to match the NOR2 drive
xpn22 PN22 PH1D PN21 VDDD sg13_lv_pmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ NOR3 stack
xpn23 N2 C PN22 VDDD sg13_lv_pmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ NOR3 stack

* GAP DELAY
* The gap is set by poly resistors and MIM capacitors, which move far less over the corners than gate delays.
xr1 N1 A1 VSS rppd w=0.5u l=90u $ 47 kohm, with 135 fF about 4 ns to the inverter threshold; sets the gap
xc1 A1 VSS cap_cmim w=9.5u l=9.5u $ 135 fF, bottom plate on VSS so its parasitic needs no model
xr2 N2 A2 VSS rppd w=0.5u l=90u $ same as phase 1
xc2 A2 VSS cap_cmim w=9.5u l=9.5u $ same as phase 1
xna1 B1 A1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small receiver on the slow ramp keeps the crowbar current low
xpa1 B1 A1 VDDD VDDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ threshold near mid supply
xna2 B2 A2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same as phase 1
xpa2 B2 A2 VDDD VDDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as phase 1

* PHASE OUTPUTS
xnp1 PH1 B1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the driver inputs, the strobe gate and the delay resistor
xpp1 PH1 B1 VDDD VDDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ phase output pull-up
xnp2 PH2 B2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as phase 1
xpp2 PH2 B2 VDDD VDDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ same as phase 1

* DELAYED PHASES
xr3 PH1 A1D VSS rppd w=0.5u l=90u $ 47 kohm, with 75 fF about 2.5 ns from PH1 to PH1D
xc3 A1D VSS cap_cmim w=7u l=7u $ 75 fF, bottom plate on VSS
xr4 PH2 A2D VSS rppd w=0.5u l=90u $ same as phase 1
xc4 A2D VSS cap_cmim w=7u l=7u $ same as phase 1
xnd1 B1D A1D VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small receiver on the slow ramp
xpd1 B1D A1D VDDD VDDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small receiver
xnd2 B2D A2D VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same as phase 1
xpd2 B2D A2D VDDD VDDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as phase 1
xnq1 PH1D B1D VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the input-mux decoders and the non-overlap gate
xpq1 PH1D B1D VDDD VDDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ delayed phase pull-up
xnq2 PH2D B2D VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as phase 1
xpq2 PH2D B2D VDDD VDDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ same as phase 1

* STROBE
* STROBE is PH1 and PH1D, so it rises after the right plates have settled and falls with PH1.
xns1 SB PH1 NS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NAND stack
xns2 NS PH1D VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NAND stack
xps1 SB PH1 VDDD VDDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NAND pull-up
xps2 SB PH1D VDDD VDDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NAND pull-up
xnso STROBE SB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the comparator tail and precharge gates
xpso STROBE SB VDDD VDDD sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ strobe pull-up

* WIRE LOADS
xwph1 PH1 VSS cparasitic c=15f $ phase run to the drivers
xwph2 PH2 VSS cparasitic c=15f $ phase run to the drivers
xwph1d PH1D VSS cparasitic c=15f $ phase run to the drivers
xwph2d PH2D VSS cparasitic c=15f $ phase run to the drivers
xwstr STROBE VSS cparasitic c=15f $ strobe run to the comparator

.ends pavleak_clkgen
