.subckt pavleak_clkgen CLK PD HOLD PH1 PH1D PH2 PH2D STROBE VDDD VSS

* START LATCHES
* HOLD is the CMFB preset, high in PD and for 0.37 to 0.75 us after release over the corners. The phases start only once it has
* ended, and always with a whole phase 1: a phase 2 under the preset would integrate the DAC step into
* clamped outputs, and a phase 1 cut short would sample the input in part.
* A rises while CLK is low once PD and HOLD have fallen: A = NOT(PD or HOLD or (AB and CLK)), an AOI211 with
* AB fed back. PD stops the phases at once, whatever the preset's own delay.
* CLK enters as a gate input only, so no node beyond this gate's own stack toggles in PD.
xnha0 A PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ AOI211 pull-down, holds A low in PD; minimum width
xnha1 A HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ AOI211 pull-down, holds A low under the preset
xnha2 A AB NHA VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ AOI211 pull-down stack
xnha3 NHA CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ AOI211 pull-down stack
xpha0 PHP PD VDDD VDDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ AOI211 pull-up stack, off in PD; L 0.2u for leakage
xpha1 PHA HOLD PHP VDDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ AOI211 pull-up stack
xpha2 A AB PHA VDDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ AOI211 pull-up
xpha3 A CLK PHA VDDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ AOI211 pull-up
xnab AB A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ inverter, off in PD; minimum width
xpab AB A VDDD VDDD sg13_lv_pmos w=0.5u l=0.2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ inverter, on in PD; drives two gates only
* EN then rises with the next CLK high and stays up until A falls: ENB = NOT((EN or CLK) and A), an OAI21.
xnen1 ENB EN NEN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ OAI21 pull-down, minimum width for low leakage
xnen2 ENB CLK NEN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ OAI21 pull-down
xnen3 NEN A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ OAI21 pull-down, off in PD
xpen1 PEN EN VDDD VDDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ OAI21 pull-up stack; L 0.2u for leakage
xpen2 ENB CLK PEN VDDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ OAI21 pull-up stack
xpen3 ENB A VDDD VDDD sg13_lv_pmos w=0.5u l=0.2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds ENB high in PD, static
* Initial guess for the operating point only. PD forces these levels, but without the guess the
* operating point at ss -40 C fails in gmin and source stepping alike.
.nodeset v(A)=0 v(AB)=1 v(EN)=0 v(ENB)=1
xnei EN ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ inverter, feeds the latch and the gate
xpei EN ENB VDDD VDDD sg13_lv_pmos w=0.5u l=0.2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ off in PD; narrow, L 0.2u for leakage

* CLOCK GATE
* CLK reaches the latch and this one NAND only, so nothing behind them toggles in PD.
xncg1 CG CLK NCG VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NAND stack, sized for a clean CLK threshold
xncg2 NCG EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NAND stack
xpcg1 CG CLK VDDD VDDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NAND pull-up
xpcg2 CG EN VDDD VDDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NAND pull-up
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
xnn23 N2 ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ NOR3 pull-down, holds phase 2 low in PD and until phase 1 has begun
xpn21 PN21 ENB VDDD VDDD sg13_lv_pmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ three-high stack, wider to match the NOR2 drive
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
* Each local net without a load of its own carries about 2 fF of route, which also keeps ngspice's steps
* from stalling where the start latch and the gate stacks switch (the failure note on the gear stall).
xwia A VSS cparasitic c=2f
xwiab AB VSS cparasitic c=2f
xwinha NHA VSS cparasitic c=2f
xwipha PHA VSS cparasitic c=2f
xwiphp PHP VSS cparasitic c=2f
xwien EN VSS cparasitic c=2f
xwienb ENB VSS cparasitic c=2f
xwinen NEN VSS cparasitic c=2f
xwipen PEN VSS cparasitic c=2f
xwicg CG VSS cparasitic c=2f
xwincg NCG VSS cparasitic c=2f
xwic C VSS cparasitic c=2f
xwin1 N1 VSS cparasitic c=2f
xwipn1 PN1 VSS cparasitic c=2f
xwin2 N2 VSS cparasitic c=2f
xwipn21 PN21 VSS cparasitic c=2f
xwipn22 PN22 VSS cparasitic c=2f
xwib1 B1 VSS cparasitic c=2f
xwib2 B2 VSS cparasitic c=2f
xwib1d B1D VSS cparasitic c=2f
xwib2d B2D VSS cparasitic c=2f
xwisb SB VSS cparasitic c=2f
xwins NS VSS cparasitic c=2f
xwph1 PH1 VSS cparasitic c=15f $ phase run to the drivers
xwph2 PH2 VSS cparasitic c=15f $ phase run to the drivers
xwph1d PH1D VSS cparasitic c=15f $ phase run to the drivers
xwph2d PH2D VSS cparasitic c=15f $ phase run to the drivers
xwstr STROBE VSS cparasitic c=15f $ strobe run to the comparator

.ends pavleak_clkgen
