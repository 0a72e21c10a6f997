# hs_switches: early-switch charge on the sense island

**Case.** With the fifth corner (ff, 1.62 V, 105 C, low R and C) the offset bench read +66.7 mV
with no mismatch, and the other corners ranged from -17.0 to +17.2 mV (schematic,
`signoff sim ... offset`, nominal sample). Under 30 samples at ff_hot_1v62 the figure was 75 mV.

**Cause.** S1 opened on the late phase, 2 to 3 ns after the drive and C2-plate switches. Their
charge lifted drive_x by 38 mV and pulled drive_r down by 15 mV while S1 still tied the island
to the OTA output, so part of that charge crossed S1 and stayed on the island. Phase 2 then
resets drive_x and drive_r, and the island's missing charge appears on C2. The rail NMOS had
been widened to cancel the vr switch's charge at tt, which does not hold at other supplies.

**Fix.** S1 and its dummies now run on the early phase (p1e, p1eb), and the plate and drive
switches, with the OTA's slow-capacitor switch, on the late one. Once S1 is open, whatever the
other switches inject is reset when phase 2 drives their nodes, so only S1's own charge reaches
the island. The phase generator's p1b and p1eb drivers were resized for their new loads.

| Step | tt | ss_cold | ss_hot | ff_hot | ff_hot_1v62 |
|---|---|---|---|---|---|
| first cut | +2.8 | -17.0 | +11.9 | +17.2 | +66.7 |
| S1 on the early phase, lvt PMOS kept | +0.2 | +7.9 | -6.9 | -12.2 | -29.6 |
| standard PMOS, half-size dummies of both kinds | -3.8 | 0.0 | -2.2 | -10.3 | -4.1 |
| NMOS dummy 5.3 um, final drivers | about -1.4 | about -1.8 | about -0.9 | about +1.7 | about -0.7 |

Figures in mV, nominal sample. The last row is interpolated between runs with NMOS dummies of
5.2 and 5.4 um (-0.5 and -2.3 mV at tt). With mismatch the final circuit gives |mean| + 3σ of
2.5 mV at tt (30 samples) and at most 2.5 mV at the other four corners (10 samples each).
