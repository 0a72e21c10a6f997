# S1 dummies: the offset followed the supply

**Case.** With 2 kΩ of poly on S1's vout side, the offset's mean moved 10.7 mV between 1.62 and 1.98 V at ff and 105 C. After the autozero work S1 grew to W = 20, and with half-size dummies (W = 10.6 and 10) the offset at ff_hot read −7.9 mV at 1.62 V and +28.7 mV at 1.98 V, 36.6 mV apart (schematic, scratch copies of the offset deck at each supply).

**Cause.**
- About 80% of the NMOS half's channel charge reaches sense, not half, because the poly makes S1's vout side the high impedance at the instant S1 opens. The charge grows with the gate swing, so the error grows with the supply.
- The share itself grows with the supply and falls with temperature. Fitted over NMOS dummy widths at each condition, the supply change fell by 5.2 mV per µm of dummy at tt, 4.4 at ss_hot and 6.0 at ff_hot, and the width that nulled it differed by about 0.7 µm between cold and hot.
- The NMOS dummy turned on (p1eb) one inverter delay before S1's NMOS turned off (p1e), so part of its charge came through S1 from the OTA.
- The standard-Vt PMOS of S1 added charge that does not depend on the supply, which only a much wider PMOS dummy could cancel: a two-width fit at ff_hot asked for W = 16.3 and 29.7.

**Fix.**
- S1 is an NMOS alone, W = 14, with 1.5 kΩ of poly (L = 0.6). Its PMOS was off at 0.9 V at the ss corners, where S1's resistance sets pm1.
- Each dummy turns on through its own slow inverter (W = 0.5 and 1, L = 1) about 1 ns after S1 has opened. An L = 0.15 inverter gave a spread of 3.4 mV between conditions, L = 1 one of 3.0 mV.
- The NMOS dummy sets the change over supply and the PMOS dummy the level: W = 11.55 and 11.7, tuned on the extracted core.

`signoff sim signoff/hinge_sense.toml offset --samples 0` on the committed circuits gives offset_supply = 1.53 (tt), 1.51 (ss_cold), −1.53 (ss_hot) and −1.32 mV (ff_hot and ff_hot_1v62) on the extracted core, against 2 mV. The spread between cold and hot is what is left, so the margin is about 0.5 mV. A smaller S1 would cut the spread in proportion but lowers pm1.

**Crossings.** The crossing corners leave the window. `make crossings` (doc/crossings.rst) reads offset_supply = +4.44 mV at ff_cold_1v98 and −3.34 mV at ss_hot_rc_low, against −1.52 to +0.86 mV at the other four crossings. Cold ff and hot ss with low resistors widen the same spread that the locked corners show, from about 3 mV to about 8 mV. No pair of dummy widths brings both inside 2 mV, since the NMOS dummy moves the change by about the same 5 to 6 mV per µm at every condition. The crossing cases are kept in the record and listed in the README. A smaller S1 would shrink the spread in proportion, but it lowers pm1 at ss_cold_rc_low, where 59° is left. A switch whose charge does not depend on the supply is the lever we have not tried.
