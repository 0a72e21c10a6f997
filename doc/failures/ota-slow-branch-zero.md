# hs_ota: phase-1 crossover too high

**Case.** With a 1 kΩ nulling resistor and a slow-capacitor switch of W = 10, the phase-1 loop crossed over at 27.6 MHz at tt instead of about 15 MHz.

**Cause.** The switch and the resistor, about 2 kΩ in series with 5.8 pF, put a left-half-plane zero near 14 MHz. Above it the slow capacitor looks resistive and stops adding to the Miller capacitance.

**Fix.** The nulling resistor went to L = 0.5 um (about 1/gm of XMdrive) and the switch to W = 20. The phase-1 crossover is now 18 MHz at tt and 13 to 22 MHz over the corners, with at least 85° of margin.
