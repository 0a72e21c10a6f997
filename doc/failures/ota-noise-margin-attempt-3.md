# hs_ota noise margin, attempt 3: poly in series with S1

**Change.** On top of attempt 2, a res_high_po of L = 1 µm (about 2 kΩ at tt, most of it contact) sits between vout and S1 in hs_switches. S1's own resistance spans about 1.1 kΩ at ff_hot to 5.5 kΩ at ss_cold, so at the fast corners the pole it makes with the 2.7 pF of sense moves from about 55 MHz down to about 20 MHz, and the output stage's noise above the phase-1 crossover is filtered before it reaches sense. At ss_cold, where S1 is weakest, the pole stays clear of the 4.2 MHz crossover. The sink reference was later raised to 40 µA (ota-sink-reference-wake.md), which does not move the noise.

**Result.** ff_hot, in fF. The first two lines come from the same deck and method as attempts 1 and 2 (an ideal 2 kΩ in the first). The last two are the noise bench itself: `signoff sim signoff/hinge_sense.toml noise --schematic` on the committed circuits, and the whole `signoff run signoff/hinge_sense.toml` of the same circuits on the extracted core.

| Circuit | noise_ff | Phase 1 | switches | bench | OTA | Phase 2 | kT/C |
|---|---|---|---|---|---|---|---|
| attempt 2 | 0.375 | 0.325 | 0.182 | 0.108 | 0.245 | 0.145 | 0.118 |
| attempt 2 and 2 kΩ before S1 | 0.334 | 0.276 | 0.197 | 0.106 | 0.161 | 0.145 | 0.118 |
| committed, schematic | 0.335 | 0.278 | 0.197 | 0.106 | 0.165 | 0.145 | 0.118 |
| committed, extracted core | 0.328 | 0.272 | 0.190 | 0.102 | 0.166 | 0.140 | 0.118 |

Over the five corners the schematic reads 0.329 to 0.335 fF and the extracted core 0.322 to 0.328 fF, so the target of 0.34 fF is met on both. The loop bench on the schematic gave pm1 = 74.7° to 91.4° at the locked corners and 64.3° at ss_cold_rc_low, the worst crossing.

**What is left.** The switches and the bench's own sources now carry most of the phase-1 power, which no OTA change removes (noise-stretch-floor.md). Phase 2 is 0.140 to 0.152 fF against the plan's 0.12 fF, mostly the input pair and the bench's 1 kΩ on vref at gain 1/β.
