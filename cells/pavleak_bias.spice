.subckt pavleak_bias IBIAS SPEED PD PDB VCM VCN VCP VBCM ITRIM VDDA VDDD VSS

* REFERENCE
* IBIAS is the mirror gate itself and runs on to the OTA. In slow mode xrb joins xra, so every mirror output falls to one fifth.
* Nothing shunts IBIAS in PD. The pin rises to the PMU source's compliance and the IP draws no bias current,
* while xsr and the OTA's own series devices cut every branch the high gate turns on.
xra IBIAS IBIAS RS VSS sg13_lv_nmos w=3.92u l=2u ng=2 as=0.9996p ad=0.9996p ps=6.900u pd=6.900u $ gm/ID 22 at 1uA, L 2u: reference, two 0.5 uA units; every NB mirror uses this finger
xrb RBX IBIAS RS VSS sg13_lv_nmos w=15.68u l=2u ng=8 as=2.9988p ad=2.9988p ps=20.700u pd=20.700u $ gm/ID 22 at 4uA, L 2u: eight more units for the 5:1 slow ratio
xss RBX SPEEDB IBIAS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6800p ad=0.6800p ps=4.680u pd=4.680u $ at most 1 uA, a few mV across
* SPEED comes from the VDDD domain, so its inverter sits there too. On VDDA it drew 1 uA in PD with VDDA
* above VDDD, its PMOS held partly on by a lower high level.
xinv SPEEDB SPEED VDDD VSS sg13g2_inv_1
xsr RS PDB VSS VSS sg13_lv_nmos w=6u l=0.13u ng=1 as=2.0400p ad=2.0400p ps=12.680u pd=12.680u $ series PD device of every NMOS branch here, 4.5 uA at about the OTA's drop

* CMC REPLICA
* A 4/13 copy of one OTA half: folding source, input device with its gate at VCM, tail copy, both cascodes
* and a sink. Every device below the cascodes sits at the OTA's own drain voltage, since the input copy
* sets the tail copy's drain one gate-source voltage below VCM as the input pair sets the OTA's tail. Only
* the two drains on VBCM differ from the OTA's outputs, and both are cascoded. The input and tail copies
* also carry the trim's share of the folding current at mid code, each at the OTA device's own density.
xrs RX VBCM PT VDDA sg13_lv_pmos w=10.80u l=1u ng=4 as=2.2950p ad=2.2950p ps=15.200u pd=15.200u $ gm/ID 20 at 2uA, L 1u: four fingers of the OTA folding source, same density
xrc VBCM VCP RX VDDA sg13_lv_pmos w=10.80u l=1u ng=4 as=2.2950p ad=2.2950p ps=15.200u pd=15.200u $ gm/ID 20 at 2uA, L 1u: OTA cascode finger at its density, so RX sits at the folding node's level
xri RX VCM RT VSS sg13_lv_nmos w=16.28u l=2u ng=2 as=4.1514p ad=4.1514p ps=25.440u pd=25.440u $ gm/ID 26 at 1.81uA, L 2u: input device at the pair's density, gate at VCM as the pair's are
xrt RT IBIAS RS VSS sg13_lv_nmos w=7.08u l=2u ng=4 as=1.5045p ad=1.5045p ps=10.550u pd=10.550u $ gm/ID 22 at 1.81uA, L 2u: tail copy, 1.54 uA of the half tail and 0.27 uA for the trim's 0.88 uA a side
xrn VBCM VCN RZ VSS sg13_lv_nmos w=1.80u l=2u ng=1 as=0.6120p ad=0.6120p ps=4.280u pd=4.280u $ gm/ID 24 at 0.31uA, L 2u: OTA NMOS cascode at its density
xrk RZ IBIAS RS VSS sg13_lv_nmos w=1.21u l=2u ng=1 as=0.4114p ad=0.4114p ps=3.100u pd=3.100u $ gm/ID 22 at 0.31uA, L 2u: 0.62 of a sink unit, so RZ sits at the sinks' level

* RELEASE KICK
* VBCM and CMC rest at VDDA in PD, and the replica alone would slew them down for 0.5 us at ss -40 C. KICK
* falls with PD, and xck moves most of that step at once by sharing charge. The cap stays on VBCM afterwards.
xik KICK PDB VDDA VSS sg13g2_inv_1
xck VBCM KICK cap_cmim w=24.5u l=24.5u $ 900 fF, a kick past the working level at every corner against the VBCM and CMC load; also damps the replica loop

* PMOS OUTPUTS
xpt ITRIM VBCM PT VDDA sg13_lv_pmos w=16.20u l=1u ng=6 as=3.2130p ad=3.2130p ps=21.280u pd=21.280u $ gm/ID 20 at 3uA, L 1u: trim reference current, six folding-source fingers; 3 uA into 1056 reference units
xpn VCN VBCM PT VDDA sg13_lv_pmos w=3.56u l=1u ng=1 as=1.2104p ad=1.2104p ps=7.800u pd=7.800u $ gm/ID 20 at 0.66uA, L 1u: feeds the NMOS cascode bias; 0.66 uA leaves the sinks their 0.16 V when hot
xsp PT PD VDDA VDDA sg13_lv_pmos w=6u l=0.13u ng=1 as=2.0400p ad=2.0400p ps=12.680u pd=12.680u $ series PD device of every PMOS branch here, 4.5 uA at about the OTA's drop

* POWER-DOWN LEVELS
xub VBCM PDB VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.1700p ad=0.1700p ps=1.680u pd=1.680u $ VBCM, and through the preset CMC, to VDDA in PD
xut PT PDB VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.1700p ad=0.1700p ps=1.680u pd=1.680u $ PMOS sources to VDDA in PD
xux RX PDB VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.1700p ad=0.1700p ps=1.680u pd=1.680u $ replica folding node to VDDA in PD

* CASCODE BIASES
* Each diode runs at a higher density than its cascode, which leaves about 0.15 V across the device below.
xcn VCN VCN RS VSS sg13_lv_nmos w=0.69u l=4u ng=1 as=0.2346p ad=0.2346p ps=2.060u pd=2.060u $ gm/ID 13 at 0.5uA, L 4u: VCN a VDS above the cascode gate-source voltage
xdn VCN PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.1700p ad=0.1700p ps=1.680u pd=1.680u $ VCN to VSS in PD
xb2 VCP IBIAS RS VSS sg13_lv_nmos w=1.96u l=2u ng=1 as=0.6664p ad=0.6664p ps=4.600u pd=4.600u $ gm/ID 22 at 0.5uA, L 2u: 0.5 uA for the PMOS cascode bias
xcp VCP VCP PT VDDA sg13_lv_pmos w=0.68u l=2u ng=1 as=0.2312p ad=0.2312p ps=2.040u pd=2.040u $ gm/ID 9.5 at 0.5uA, L 2u: VCP a VSD below the cascode source-gate voltage
xcfp VCP VDDA cap_cmim w=11.5u l=11.5u $ 200 fF, filters the switching ripple that the cascodes couple onto VCP
xup VCP PDB VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.1700p ad=0.1700p ps=1.680u pd=1.680u $ VCP to VDDA in PD

.ends pavleak_bias
