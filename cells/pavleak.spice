.subckt pavleak VDDA VDDD VSS INP INN VREFP VREFN VCM IBIAS CLK SPEED PD
+ TRIM8 TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SEL_IN1 SEL_IN0 SEL_REF1 SEL_REF0 DOUT

* TIMING
xclk CLK PD HOLD PH1 PH1D PH2 PH2D STROBE VDDD VSS pavleak_clkgen
xdrive PH1 PH1D PH2 PH2D BIT SEL_IN1 SEL_IN0 SEL_REF1 SEL_REF0 PD
+ E1R E1RB E1S E1SB E1X E1XB E1G E1GB E2V E2VB E2RA E2RAB E2RB E2RBB E2G E2GB E2TA E2TAB E2TB E2TBB
+ RST RSTB P1 P1B P2 P2B PDX PDXB VDDD VSS pavleak_drive

* BIAS
xbias IBIAS SPEED PDX PDXB VCM VCN VCP VBCM ITRIM VDDA VDDD VSS pavleak_bias

* INTEGRATOR
xcore INP INN VREFP VREFN VCM OUTP OUTN
+ TRIM8 TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IBIAS VCN VCP VBCM ITRIM
+ E1R E1RB E1S E1SB E1X E1XB E1G E1GB E2V E2VB E2RA E2RAB E2RB E2RBB E2G E2GB E2TA E2TAB E2TB E2TBB
+ RST RSTB P1 P1B P2 P2B PDX PDXB HOLD VDDA VDDD VSS pavleak_core

* COMPARATOR
xcomp OUTP OUTN STROBE PDX BIT BITB DOUT VDDA VDDD VSS pavleak_comp

* WIRE LOADS BETWEEN BLOCKS
xcwb IBIAS VSS cparasitic c=10f $ the mirror gate runs to the OTA
xcwc VBCM VSS cparasitic c=10f $ VBCM runs to the CMFB
.ends pavleak
