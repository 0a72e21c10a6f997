# core layout: short spines under the metal-3 minimum area

**Case.** The first hs_switches failed m3.6 in KLayout and met3.6 in Magic (0.24 um² minimum
area of metal 3) at 9 of the vertical wires that join the tracks of one net.

**Cause.** A net with one track and no capacitor wire got a spine only 0.4 um long, 0.13 um² at
0.33 um wide.

**Fix.** Each spine now reaches 0.45 um past its outermost via, 0.3 um² at least.
