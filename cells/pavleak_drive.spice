.subckt pavleak_drive PH1 PH1D PH2 PH2D BIT SEL_IN1 SEL_IN0 SEL_REF1 SEL_REF0 PD E1R E1RB E1S E1SB E1X E1XB
+ E1G E1GB E2V E2VB E2RA E2RAB E2RB E2RBB E2G E2GB E2TA E2TAB E2TB E2TBB RST RSTB P1 P1B P2 P2B PDX PDXB
+ VDDD VSS

* Own gates instead of library cells, because a library inverter leaks about 7 nA at ff 1.32 V 105 C and this
* block shares 100 nA with the clock generator. Every output that sits low in PD has a 0.5u pull-up, which
* leaks about a tenth of a 0.13u device per width. Only the opening edges are timing critical, and those are
* pulled by the NMOS of each inverter and the PMOS stack of each gate.

* CODE DECODE
xnpdb PDB PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static gate, narrow for leakage
xppdb PDB PD VDDD VDDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fans out to twelve NAND inputs
xns1b S1B SEL_IN1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static code inverter
xps1b S1B SEL_IN1 VDDD VDDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static code inverter
xns0b S0B SEL_IN0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static code inverter
xps0b S0B SEL_IN0 VDDD VDDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static code inverter
xnr1b R1B SEL_REF1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static code inverter
xpr1b R1B SEL_REF1 VDDD VDDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static code inverter
xnbtb BITB BIT VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ BIT settles in phi1, long before PH2D
xpbtb BITB BIT VDDD VDDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ BIT complement
xnref1 REF SEL_REF1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ REF = code 00
xnref0 REF SEL_REF0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ NOR2 pull-down
xpref1 PREF SEL_REF1 VDDD VDDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NOR2 stack, static
xpref0 REF SEL_REF0 PREF VDDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NOR2 stack, static
xntst1 TST R1B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ TST = code 10
xntst0 TST SEL_REF0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ NOR2 pull-down
xptst1 PTST R1B VDDD VDDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NOR2 stack, static
xptst0 TST SEL_REF0 PTST VDDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NOR2 stack, static

* E1R, RIGHT PLATES TO VCM
* E1R is also held high in PD, together with E1G, so both plates of Cs sit at VCM and no node of the
* sampling network floats while the clock is gated.
xn1ra E1RB PH1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NOR2 pull-down
xn1rb E1RB PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static input, narrow for leakage
xp1ra E1RB PH1 P1R VDDD sg13_lv_pmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ NOR2 stack, phase next to the output
xp1rb P1R PD VDDD VDDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NOR2 stack, off in PD, so narrow for leakage
xn1ro E1R E1RB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ light load, two 1.5u NMOS gates
xp1ro E1R E1RB VDDD VDDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ closing edge is not timing critical

* E1S, STRAIGHT INPUT
xn1sa E1SB PH1D N1S1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NAND4 stack
xn1sb N1S1 PDB N1S2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NAND4 stack
xn1sc N1S2 S1B N1S3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NAND4 stack
xn1sd N1S3 S0B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NAND4 stack
xp1sa E1SB PH1D VDDD VDDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives two 2u PMOS gates
xp1sb E1SB PDB VDDD VDDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NAND4 pull-up
xp1sc E1SB S1B VDDD VDDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NAND4 pull-up
xp1sd E1SB S0B VDDD VDDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NAND4 pull-up
xn1so E1S E1SB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ light load, two 2u NMOS gates
xp1so E1S E1SB VDDD VDDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ low in PD, long pull-up for leakage

* E1X, CROSSED INPUT
xn1xa E1XB PH1D N1X1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as E1S
xn1xb N1X1 PDB N1X2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as E1S
xn1xc N1X2 S1B N1X3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as E1S
xn1xd N1X3 SEL_IN0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as E1S
xp1xa E1XB PH1D VDDD VDDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as E1S
xp1xb E1XB PDB VDDD VDDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as E1S
xp1xc E1XB S1B VDDD VDDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as E1S
xp1xd E1XB SEL_IN0 VDDD VDDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as E1S
xn1xo E1X E1XB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same as E1S
xp1xo E1X E1XB VDDD VDDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as E1S

* E1G, GROUNDED INPUT
xn1ga E1GB PH1D N1G1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ AOI21 stack, codes 10 and 11
xn1gc N1G1 SEL_IN1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ AOI21 stack
xn1gb E1GB PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds E1G high in PD, narrow for leakage
xp1ga E1GB PH1D P1G VDDD sg13_lv_pmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ phase next to the output, in series with the PD device
xp1gc E1GB SEL_IN1 P1G VDDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static input
xp1gb P1G PD VDDD VDDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ AOI21 stack, off in PD, so narrow for leakage
xn1go E1G E1GB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same as E1S
xp1go E1G E1GB VDDD VDDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as E1S

* E2V, RIGHT PLATES TO THE VIRTUAL GROUNDS
xn2va E2VB PH2 N2V VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NAND2 stack
xn2vb N2V PDB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NAND2 stack
xp2va E2VB PH2 VDDD VDDD sg13_lv_pmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives two 10u PMOS gates, about 40 fF
xp2vb E2VB PDB VDDD VDDD sg13_lv_pmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ NAND2 pull-up
xn2vo E2V E2VB VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ heavy load, two 10u x 0.6u NMOS gates, about 120 fF
xp2vo E2V E2VB VDDD VDDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ low in PD; L 0.5u leaks a tenth of a 0.13u device, and a slow closing edge costs nothing

* E2RA, REFERENCE WITH BIT = 1
xn2aa E2RAB PH2D N2A1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NAND4 stack
xn2ab N2A1 PDB N2A2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NAND4 stack
xn2ac N2A2 REF N2A3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NAND4 stack
xn2ad N2A3 BIT VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NAND4 stack
xp2aa E2RAB PH2D VDDD VDDD sg13_lv_pmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives two 10u PMOS gates
xp2ab E2RAB PDB VDDD VDDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static input, pull-up never races a phase
xp2ac E2RAB REF VDDD VDDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static input
xp2ad E2RAB BIT VDDD VDDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ BIT is settled before PH2D
xn2ao E2RA E2RAB VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ same as E2V
xp2ao E2RA E2RAB VDDD VDDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as E2V

* E2RB, REFERENCE WITH BIT = 0
xn2ba E2RBB PH2D N2B1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as E2RA
xn2bb N2B1 PDB N2B2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as E2RA
xn2bc N2B2 REF N2B3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as E2RA
xn2bd N2B3 BITB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as E2RA
xp2ba E2RBB PH2D VDDD VDDD sg13_lv_pmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as E2RA
xp2bb E2RBB PDB VDDD VDDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as E2RA
xp2bc E2RBB REF VDDD VDDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as E2RA
xp2bd E2RBB BITB VDDD VDDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as E2RA
xn2bo E2RB E2RBB VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ same as E2V
xp2bo E2RB E2RBB VDDD VDDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as E2V

* E2G, ZEROED FEEDBACK
xn2ga E2GB PH2D N2G1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NAND3 stack, codes 01 and 11
xn2gb N2G1 PDB N2G2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NAND3 stack
xn2gc N2G2 SEL_REF0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NAND3 stack
xp2ga E2GB PH2D VDDD VDDD sg13_lv_pmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as E2RA
xp2gb E2GB PDB VDDD VDDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static input
xp2gc E2GB SEL_REF0 VDDD VDDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static input
xn2go E2G E2GB VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ same as E2V
xp2go E2G E2GB VDDD VDDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as E2V

* E2TA, TEST LEVEL WITH BIT = 1
xn2ta E2TAB PH2D N2T1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as E2RA
xn2tb N2T1 PDB N2T2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as E2RA
xn2tc N2T2 TST N2T3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as E2RA
xn2td N2T3 BIT VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as E2RA
xp2ta E2TAB PH2D VDDD VDDD sg13_lv_pmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as E2RA
xp2tb E2TAB PDB VDDD VDDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as E2RA
xp2tc E2TAB TST VDDD VDDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as E2RA
xp2td E2TAB BIT VDDD VDDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as E2RA
xn2to E2TA E2TAB VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ same as E2V
xp2to E2TA E2TAB VDDD VDDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as E2V

* E2TB, TEST LEVEL WITH BIT = 0
xn2ua E2TBB PH2D N2U1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as E2RA
xn2ub N2U1 PDB N2U2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as E2RA
xn2uc N2U2 TST N2U3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as E2RA
xn2ud N2U3 BITB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as E2RA
xp2ua E2TBB PH2D VDDD VDDD sg13_lv_pmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as E2RA
xp2ub E2TBB PDB VDDD VDDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as E2RA
xp2uc E2TBB TST VDDD VDDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as E2RA
xp2ud E2TBB BITB VDDD VDDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as E2RA
xn2uo E2TB E2TBB VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ same as E2V
xp2uo E2TB E2TBB VDDD VDDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as E2V

* CMFB PHASES
xnp1a P1B PH1 NP1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NAND2 stack
xnp1b NP1 PDB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NAND2 stack
xpp1a P1B PH1 VDDD VDDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ CMFB switches are small
xpp1b P1B PDB VDDD VDDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NAND2 pull-up
xnp1o P1 P1B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ light load
xpp1o P1 P1B VDDD VDDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ low in PD, long pull-up for leakage
xnp2a P2B PH2 NP2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as P1
xnp2b NP2 PDB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as P1
xpp2a P2B PH2 VDDD VDDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as P1
xpp2b P2B PDB VDDD VDDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as P1
xnp2o P2 P2B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same as P1
xpp2o P2 P2B VDDD VDDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as P1

* RESET AND POWER-DOWN BUFFERS
xnrsb RSTB PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ reset gates are 1u, a light load
xprsb RSTB PD VDDD VDDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ RSTB pull-up
xnrst RST RSTB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ high in PD, narrow NMOS for leakage
xprst RST RSTB VDDD VDDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ RST pull-up
xnpxb PDXB PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ separate from RSTB so the analog PD gates do not load the reset
xppxb PDXB PD VDDD VDDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ PDXB pull-up
xnpdx PDX PDXB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ high in PD, narrow NMOS for leakage
xppdx PDX PDXB VDDD VDDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ PDX pull-up

* WIRE LOADS
xwe2v E2V VSS cparasitic c=20f $ enable runs along the switch rows
xwe2vb E2VB VSS cparasitic c=20f $ enable run
xwe2ra E2RA VSS cparasitic c=20f $ enable run
xwe2rab E2RAB VSS cparasitic c=20f $ enable run
xwe2rb E2RB VSS cparasitic c=20f $ enable run
xwe2rbb E2RBB VSS cparasitic c=20f $ enable run
xwe2g E2G VSS cparasitic c=20f $ enable run
xwe2gb E2GB VSS cparasitic c=20f $ enable run
xwe2ta E2TA VSS cparasitic c=20f $ enable run
xwe2tab E2TAB VSS cparasitic c=20f $ enable run
xwe2tb E2TB VSS cparasitic c=20f $ enable run
xwe2tbb E2TBB VSS cparasitic c=20f $ enable run
xwpdx PDX VSS cparasitic c=30f $ PD run to the bias, OTA, CMFB and trim
xwpdxb PDXB VSS cparasitic c=30f $ PD run to the analog blocks

.ends pavleak_drive
