.subckt pavleak_core INP INN VREFP VREFN VCM OUTP OUTN
+ TRIM8 TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 NB VCN VCP VBCM ITRIM
+ E1R E1RB E1S E1SB E1X E1XB E1G E1GB E2V E2VB E2RA E2RAB E2RB E2RBB E2G E2GB E2TA E2TAB E2TB E2TBB
+ RST RSTB P1 P1B P2 P2B PD PDB HOLD VDDA VDDD VSS

* INTEGRATOR
xota XP XN OUTP OUTN CMC TRIMP TRIMN NB VCN VCP PD PDB VDDA VSS pavleak_ota
xcmfb OUTP OUTN CMC VCM VBCM P1 P1B P2 P2B PD PDB HOLD VDDA VSS pavleak_cmfb
xtrim TRIM8 TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRIMP TRIMN ITRIM PD PDB VDDA VDDD VSS pavleak_trim
xsc INP INN VREFP VREFN VCM XP XN OUTP OUTN
+ E1R E1RB E1S E1SB E1X E1XB E1G E1GB E2V E2VB E2RA E2RAB E2RB E2RBB E2G E2GB E2TA E2TAB E2TB E2TBB
+ RST RSTB VDDA VSS pavleak_sc

* WIRE LOADS BETWEEN BLOCKS
xcwp OUTP VSS cparasitic c=5f $ OTA output to CMFB and Ci
xcwn OUTN VSS cparasitic c=5f $ OTA output to CMFB and Ci
xcwc CMC VSS cparasitic c=5f $ CMC route to the OTA folding sources
xcwh HOLD VSS cparasitic c=10f $ preset run to the clock generator
xcwtp TRIMP VSS cparasitic c=5f $ trim output to the OTA folding node
xcwtn TRIMN VSS cparasitic c=5f $ trim output to the OTA folding node
xwop OUTP VSS cparasitic c=20f $ output run to the comparator
xwon OUTN VSS cparasitic c=20f $ output run to the comparator
.ends pavleak_core
