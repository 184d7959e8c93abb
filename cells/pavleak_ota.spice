.subckt pavleak_ota INP INN OUTP OUTN CMC TRIMP TRIMN NB VCN VCP PD PDB VDDA VSS

* INPUT PAIR
* TRIMP is the drain of the INP device, so current the trim sinks there acts as a positive input.
xm1 TRIMP INP TAIL VSS sg13_lv_nmos w=45.00u l=2u ng=4 as=9.5625p ad=9.5625p ps=57.950u pd=57.950u $ gm/ID 26 at 5uA, L 2u: weak inversion for gm and a steady trim step, long for the folding-node impedance
xm2 TRIMN INN TAIL VSS sg13_lv_nmos w=45.00u l=2u ng=4 as=9.5625p ad=9.5625p ps=57.950u pd=57.950u $ gm/ID 26 at 5uA, L 2u: matched to xm1
xmt TAIL NBO NS VSS sg13_lv_nmos w=39.20u l=2u ng=20 as=6.9972p ad=6.9972p ps=48.300u pd=48.300u $ gm/ID 22 at 10uA, L 2u: tail, 20 fingers of the 0.5 uA bias unit

* FOLDING SOURCES
xmp1 TRIMP CMC PS VDDA sg13_lv_pmos w=35.10u l=1u ng=13 as=6.4260p ad=6.4260p ps=42.560u pd=42.560u $ gm/ID 20 at 6.5uA, L 1u: pair, cascode and trim share; weak enough to saturate at 0.15 V
xmp2 TRIMN CMC PS VDDA sg13_lv_pmos w=35.10u l=1u ng=13 as=6.4260p ad=6.4260p ps=42.560u pd=42.560u $ gm/ID 20 at 6.5uA, L 1u: matched to xmp1

* CASCODES
xmpc1 OUTN VCP TRIMP VDDA sg13_lv_pmos w=5.40u l=1u ng=2 as=1.3770p ad=1.3770p ps=9.120u pd=9.120u $ gm/ID 20 at 1uA, L 1u: short, PMOS gain is high already
xmpc2 OUTP VCP TRIMN VDDA sg13_lv_pmos w=5.40u l=1u ng=2 as=1.3770p ad=1.3770p ps=9.120u pd=9.120u $ gm/ID 20 at 1uA, L 1u: matched to xmpc1
xmnc1 OUTN VCN SN VSS sg13_lv_nmos w=5.80u l=2u ng=2 as=1.4790p ad=1.4790p ps=9.720u pd=9.720u $ gm/ID 24 at 1uA, L 2u: long for the NMOS intrinsic gain, which sets A0
xmnc2 OUTP VCN SP VSS sg13_lv_nmos w=5.80u l=2u ng=2 as=1.4790p ad=1.4790p ps=9.720u pd=9.720u $ gm/ID 24 at 1uA, L 2u: matched to xmnc1
xmn1 SN NBO NS VSS sg13_lv_nmos w=3.92u l=2u ng=2 as=0.9996p ad=0.9996p ps=6.900u pd=6.900u $ gm/ID 22 at 1uA, L 2u: sink, 2 bias units; a fifth of the pair current sets A0
xmn2 SP NBO NS VSS sg13_lv_nmos w=3.92u l=2u ng=2 as=0.9996p ad=0.9996p ps=6.900u pd=6.900u $ gm/ID 22 at 1uA, L 2u: matched to xmn1

* POWER-DOWN SWITCHES
xsn NS PDB VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=1.9000p ad=1.9000p ps=16.020u pd=16.020u $ 15 uA at a few mV; short for low leakage in PD
xsp PS PD VDDA VDDA sg13_lv_pmos w=20u l=0.13u ng=2 as=3.8000p ad=3.8000p ps=31.020u pd=31.020u $ 15 uA at a few mV; short for low leakage in PD

* FOLDING NODES IN PD
* With the folding sources cut, the folding nodes and the tail would leak to VSS in PD, which leaves the pair
* strongly inverted at VGS = VCM. Its channel charge, about 0.3 pC, then lands on the virtual grounds at
* release and lifts their common mode by 0.12 V. Held at VDDA, the pair's drains let the tail rise until
* the pair is off, so the pair starts from weak inversion as it works.
xuf1 TRIMP PDB VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.1700p ad=0.1700p ps=1.680u pd=1.680u $ folding node to VDDA in PD; small, as its off leakage flows into the folding node
xuf2 TRIMN PDB VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.1700p ad=0.1700p ps=1.680u pd=1.680u $ matched to xuf1

* MIRROR GATE
* The IBIAS pin rests at the PMU's compliance in PD. The tail and sink gates are cut from it there and held
* low, and on release they follow it through a weak device, so the tail current rises after the bias
* and CMC have settled rather than surging while CMC is still high.
xng NB PDB NBO VSS sg13_lv_nmos w=0.5u l=8u ng=1 as=0.1700p ad=0.1700p ps=1.680u pd=1.680u $ long and weak, so the tail and sink gates trail the pin by some tens of ns
xnd NBO PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.1700p ad=0.1700p ps=1.680u pd=1.680u $ tail and sink gates to VSS in PD

.ends pavleak_ota
