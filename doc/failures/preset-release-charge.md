# Sense caps took the wrong charge when the preset ended

- Seen: at ss -40 C the output common mode was 50 to 70 mV off VCM after the preset, and it took five
  cycles to come within 10 mV, one third of the error per refresh.
- Cause: three faults at the end of the preset. The output and CMC switches opened together on a 60 ns
  edge. The 1 um switches held neither the outputs nor CMC when VBCM sits near mid supply at ss -40 C,
  so CMC stood 7 mV off VBCM. The 100 fF sense caps were small against the 0.6 pF of folding-source gate
  on CMC, whose charge moves when the folding nodes recover from the preset.
- Fix: two more inverters square the edge, and the CMC switch opens three gate delays before the output
  switches. All preset switches are 4 um. The sense caps are 150 fF and the refresh caps 75 fF, which
  keeps the one-third refresh ratio. 300 fF sense caps held the common mode better still, but they loaded
  the outputs so that ota_settle read 455 ns at the slow corner, against 390 ns with 150 fF.
