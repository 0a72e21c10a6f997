# S1 dummies: the offset over supply moved with the drawn phase generator

**Case.** With hs_phases and the top cell drawn, offset_supply read +3.60 mV at tt, +3.93 at ss_cold, +0.13 at ss_hot and +0.47 mV at ff_hot (`signoff sim signoff/hinge_sense.toml offset --samples 0`, every block extracted, the top cell's phase wiring in the bench). With hs_phases from its schematic the same run gave +1.40 mV at tt. The window is ±2 mV, and the spread from cold to hot had grown from 3.1 to 3.8 mV.

**Cause.** p1eb drives only the inverter of S1's PMOS dummy, yet its driver (W = 1 and 2.5) was sized like p1e's. The drawn block and the top cell add 20 to 30 fF of wiring to both lines, and the timing of the PMOS dummy against S1's opening moved. A stronger p1eb driver (W = 1.4 and 3.5) moved offset_supply by +1.5 mV at tt, a stronger p1e driver by −0.4 mV. Neither a slower early-to-late delay (no change) nor slower dummy inverters (L = 2: spread 4.2 mV) helped, and the NMOS dummy alone (W = 11.95) left a spread of 4.04 mV, wider than the window.

**Fix.** p1eb's driver is now the minimum inverter (W = 0.42 and 1.05), which is what the sizing rule of sizing/size_phases.py gives for its 19 fF, and the NMOS dummy is W = 11.6 (was 11.55). On the same run: +1.62 (tt), +1.84 (ss_cold), −1.51 (ss_hot) and −1.50 mV (ff_hot, ff_hot_1v62). The phases rows hold: gap 7.54 to 13.28 ns, longest gap 13.40 ns, early 2.16 ns, strobe lead 3.63 ns at the worst corners. The margin at ss_cold is 0.16 mV, less than before.
