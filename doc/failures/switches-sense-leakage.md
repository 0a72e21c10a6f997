# hs_switches: leakage into sense at 105 C

**Case.** At ff, 1.62 V, 105 C the first cut's S1 PMOS (pfet_01v8_lvt, W = 16, gate at vdd)
leaked into sense whenever vout sat above about 1.3 V. The settle bench read 19.5% and the inl
bench 45.5 mV there. The new leak bench (sense held at vref, vout swept from 0.35 to 1.5 V,
phase 2) reads -181 nA at vout = 1.5 V on that circuit.

**Cause.** With 1.62 V on its gate and vout up to 1.49 V, an lvt PMOS has only 0.13 V of
gate-source voltage to stay off. The four locked corners missed it, because at 1.98 V the gate
overdrives the device off.

**Fix.** S1's PMOS is now a standard-threshold pfet_01v8 (W = 10), and its dummy too. That left
the junctions. n+ on sense (S1's NMOS and the NMOS dummy) leaks out of the node, and p+ in the
n-well leaks in, but at 105 C the model's n+ junction leaks about 4.5 pA/um² against well under
1 pA/um² for p+. With plain 0.29 um diffusions the bench read -19.8 pA, and -10.9 pA with 1.5 um
PMOS-dummy diffusions. With 3 um diffusions on the PMOS dummy (ad = as = 15 um²) it reads
-1.2 pA at ff_hot_1v62 and ss_hot, and -0.6 pA at tt (all at 105 C). Row sense_leak holds the
figure within 10 pA at every corner at 105 C.
