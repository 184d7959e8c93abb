.subckt pavleak_comp OUTP OUTN STROBE PD BIT BITB DOUT VDDA VDDD VSS

* STRONGARM LATCH
* O1 falls first when OUTP is above OUTN.
xm1 X1 OUTP TAIL VSS sg13_lv_nmos w=6u l=0.6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 3.6 um2 for about 2.9 mV pair sigma; long L lowers the threshold for the 0.55 V input level
xm2 X2 OUTN TAIL VSS sg13_lv_nmos w=6u l=0.6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ matched input device, about 35 fF on the OTA output
xm3 O1 O2 X1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ regenerating NMOS, longer than minimum to cut its offset share
xm4 O2 O1 X2 VSS sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ regenerating NMOS
xm5 O1 O2 VDDA VDDA sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ regenerating PMOS, same area as the NMOS pair
xm6 O2 O1 VDDA VDDA sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ regenerating PMOS
xm0 TAIL STROBE VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ clocked tail, short for speed and for a high off threshold in PD
xr1 O1 STROBE VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ output precharge, small load on the latch
xr2 O2 STROBE VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ output precharge
xr3 X1 STROBE VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ internal precharge clears the last decision
xr4 X2 STROBE VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ internal precharge

* LATCH OUTPUT INVERTERS
* O1 and O2 rest at VDDA, and with VDDD above VDDA they leave these PMOS partly on. A series PMOS that PD
* turns off stops that current in power-down (0.7 uA at ff 105 C with VDDD 1.32 V and VDDA 1.08 V).
xis3 SS PD VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ PD series device, twice as wide as the inverter's own PMOS so the set edge keeps its speed
xir3 RS PD VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matched to xis3
xis1 SET O1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ equal small loads on O1 and O2 to keep the latch balanced
xis2 SET O1 SS VDDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ L 0.2u for low leakage when hot
xir1 RESET O2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ mirror of the set inverter
xir2 RESET O2 RS VDDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror of the set inverter

* SR LATCH
* PD is a third input on the BIT side, so BIT is held low in power-down.
xnb1 BIT RESET VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ NOR3 pull-down
xnb2 BIT BITB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ NOR3 pull-down
xnb3 BIT PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ NOR3 pull-down, PD reset
xpb1 PB1 PD VDDD VDDD sg13_lv_pmos w=1.5u l=0.2u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ three-high stack, widened for the drive's BIT load
xpb2 PB2 BITB PB1 VDDD sg13_lv_pmos w=1.5u l=0.2u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ NOR3 stack
xpb3 BIT RESET PB2 VDDD sg13_lv_pmos w=1.5u l=0.2u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ NOR3 stack
xnc1 BITB SET VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ NOR2 pull-down
xnc2 BITB BIT VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ NOR2 pull-down
xpc1 PC1 BIT VDDD VDDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NOR2 stack
xpc2 BITB SET PC1 VDDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NOR2 stack

* DOUT BUFFER
xnd1 DOUTB BIT VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ first stage, light load on BIT
xpd1 DOUTB BIT VDDD VDDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ first stage
xnd2 DOUT DOUTB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ output stage for the pin and the sequencer input
xpd2 DOUT DOUTB VDDD VDDD sg13_lv_pmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ output stage

* WIRE LOADS
xwo1 O1 VSS cparasitic c=2f $ latch node strap
xwo2 O2 VSS cparasitic c=2f $ latch node strap
xwbit BIT VSS cparasitic c=10f $ BIT run to the switch drivers
xwdout DOUT VSS cparasitic c=20f $ DOUT run to the pin

.ends pavleak_comp
