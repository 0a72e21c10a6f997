# Switches: drive switch settling at ss_cold

The drive switch to vr and the 1 kOhm vr source must settle into 1 pF within 10 ns. Read as settling to 0.1%, the simulated time from the p2e edge is:

| Drive switch (lvt, Wn/Wp um) | ss_cold | tt |
|---|---|---|
| 10/40 | 11.5 ns | |
| 12/48 (chosen) | 11.1 ns | 9.6 ns |
| 14/56 | 10.8 ns | 9.7 ns |

The 1 kOhm source alone takes 6.9 ns to 0.1%, and at ss_cold the NMOS half of the switch passes little at 0.9 V. Wider switches add junction capacitance and charge at p1e, and gain little time.

This is still open at ss_cold. It costs about 1 ns of a 400 ns phase 2, and the settle bench holds the whole phase-2 error. A 1% reading of the budget is met at every corner.
