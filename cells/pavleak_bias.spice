.subckt pavleak_bias IBIAS SPEED PD PDB VCN VCP VBCM ITRIM VDDA VSS

* REFERENCE
* IBIAS is the mirror gate itself and runs on to the OTA. In slow mode xrb joins xra, so every mirror output falls to one fifth.
xra IBIAS IBIAS RS VSS sg13_lv_nmos w=3.92u l=2u ng=2 as=0.9996p ad=0.9996p ps=6.900u pd=6.900u $ gm/ID 22 at 1uA, L 2u: reference, two 0.5 uA units; every NB mirror uses this finger
xrb RBX IBIAS RS VSS sg13_lv_nmos w=15.68u l=2u ng=8 as=2.9988p ad=2.9988p ps=20.700u pd=20.700u $ gm/ID 22 at 4uA, L 2u: eight more units for the 5:1 slow ratio
xss RBX SPEEDB IBIAS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6800p ad=0.6800p ps=4.680u pd=4.680u $ at most 1 uA, a few mV across
xinv SPEEDB SPEED VDDA VSS sg13g2_inv_1
xsh IBIAS PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3400p ad=0.3400p ps=2.680u pd=2.680u $ shunts IBIAS and pulls IBIAS low in PD
xsr RS PDB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.3600p ad=1.3600p ps=8.680u pd=8.680u $ series PD device of every NMOS branch here

* CMC REPLICA AND PMOS OUTPUTS
xb1 VBCM IBIAS RS VSS sg13_lv_nmos w=3.92u l=2u ng=2 as=0.9996p ad=0.9996p ps=6.900u pd=6.900u $ gm/ID 22 at 1uA, L 2u: 1 uA into the replica
xpb VBCM VBCM PT VDDA sg13_lv_pmos w=5.40u l=1u ng=2 as=1.3770p ad=1.3770p ps=9.120u pd=9.120u $ gm/ID 20 at 1uA, L 1u: replica of the OTA folding source finger
xpt ITRIM VBCM PT VDDA sg13_lv_pmos w=5.40u l=1u ng=2 as=1.3770p ad=1.3770p ps=9.120u pd=9.120u $ gm/ID 20 at 1uA, L 1u: trim reference current, same as xpb
xpn VCN VBCM PT VDDA sg13_lv_pmos w=2.70u l=1u ng=1 as=0.9180p ad=0.9180p ps=6.080u pd=6.080u $ gm/ID 20 at 0.5uA, L 1u: feeds the NMOS cascode bias
xsp PT PD VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=1 as=1.3600p ad=1.3600p ps=8.680u pd=8.680u $ series PD device of every PMOS branch here
xub VBCM PDB VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.1700p ad=0.1700p ps=1.680u pd=1.680u $ VBCM to VDDA in PD

* CASCODE BIASES
* Each diode runs at a higher density than its cascode, which leaves about 0.15 V across the device below.
xcn VCN VCN RS VSS sg13_lv_nmos w=0.69u l=4u ng=1 as=0.2346p ad=0.2346p ps=2.060u pd=2.060u $ gm/ID 13 at 0.5uA, L 4u: VCN a VDS above the cascode gate-source voltage
xdn VCN PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.1700p ad=0.1700p ps=1.680u pd=1.680u $ VCN to VSS in PD
xb2 VCP IBIAS RS VSS sg13_lv_nmos w=1.96u l=2u ng=1 as=0.6664p ad=0.6664p ps=4.600u pd=4.600u $ gm/ID 22 at 0.5uA, L 2u: 0.5 uA for the PMOS cascode bias
xcp VCP VCP PT VDDA sg13_lv_pmos w=0.68u l=2u ng=1 as=0.2312p ad=0.2312p ps=2.040u pd=2.040u $ gm/ID 9.5 at 0.5uA, L 2u: VCP a VSD below the cascode source-gate voltage
xup VCP PDB VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.1700p ad=0.1700p ps=1.680u pd=1.680u $ VCP to VDDA in PD

* WIRE LOADS
xcwb IBIAS VSS cparasitic c=10f $ the mirror gate runs to the OTA
xcwc VBCM VSS cparasitic c=10f $ VBCM runs to the CMFB
.ends pavleak_bias
