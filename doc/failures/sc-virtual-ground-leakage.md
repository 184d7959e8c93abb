# SC network: PMOS junction leakage into the virtual grounds

- Seen: with transmission gates on the right-plate, virtual-ground and reset switches, sc_leak at the slow corner (105 C) gave 140 pA into each virtual ground while Ci held the output, about 140 uV of common-mode drift per cycle.
- Cause: the PMOS halves sit in an n-well at VDDA, and their drain junctions and off-state leakage add about 13 pA per um of width at 105 C. The 10 um virtual-ground gate alone gave 130 pA. The NMOS halves leak about 100 times less at the same size.
- Fix: every switch on a node that only ever sits at VCM (right plates, virtual grounds, the virtual-ground side of the Ci reset T switch) is NMOS only, with L = 0.6 um so that it still conducts at 0.55 V at ss -40 C. Half-size NMOS dummies on E1RB and E2VB take back the channel charge. The leakage fell to 4 pA in phi1 and 11 pA in phi2, equal on both sides to within 0.01 pA.
- Seen next: with the NMOS switches, sc_leak at the fast corner still gave 636 pA into each virtual ground in phi2 and 291 pA in phi1, higher cold than hot.
- Cause: gate tunnelling current of the switches that are on, about 100 pA per um2 at ff 1.32 V. The half-size charge-injection dummies on the virtual grounds were on in phi1 and fed it straight into the held charge, and the 10u x 0.6u virtual-ground switch fed it in phi2.
- Fix: the dummies were removed, and the virtual-ground switch became 6u x 0.3u (1.7 kohm at ss -40 C). Phi1 leakage is now 1 pA and phi2 leakage 180 pA of common mode at the fast corner, with at most 14 pA between the sides over 8 mismatch samples.
