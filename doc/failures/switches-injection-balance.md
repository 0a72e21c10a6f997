# Switches: charge of the early switches

In the first cut the rail NMOS of each drive switch was W = 2 um, sized for settling alone. A transient at tt with ideal 0.2 ns phases put 4.2 fC on the sense island at p1e, which is about 21 mV at the output. S1 with its dummy added only 0.16 fC.

The cause is the vr switch on drive_x (lvt, W = 12/48 um). When p1e opens, its PMOS leaves about 7.5 fC on drive_x, and that charge reaches the output through C_X as C_X times the step on drive_x over C2. The rail NMOS on drive_r opens on the same edge with charge of the other sign, but far too little.

We widened both rail NMOS so that their charge cancels the vr switch's at tt, and set the width in the offset bench:

| Rail NMOS W (um) | vo_offset_mv at tt, no mismatch |
|---|---|
| 7 | -8.8 |
| 5.5 | -3.8 |
| 4 | +4.0 |
| 5 (chosen) | -1.6 |

The cancellation holds at tt only. The NMOS charge follows vdd while the PMOS charge does not, so the offset moves at other corners. The offset row is judged at tt alone.

The offset bench's figure also moved by 5 mV with ngspice's default tolerances and a 2 ns step. The bench now runs with a 0.5 ns maximum step, which agrees with reltol = 1e-5 to 0.1 mV.

Later the offset over corners showed the balance to be fragile, and the order of the phases was changed so that the drive switches' charge no longer reaches the island (switches-early-switch-charge.md). The rail NMOS keeps W = 5 um but balances nothing now.
