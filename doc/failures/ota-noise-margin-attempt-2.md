# hs_ota noise margin, attempt 2: sink from a strong-inversion reference, four slow plates

**Change.** On top of the first release (attempt 1 was dropped):
- The sink runs from a diode of its own (XMsinkref, W = 1.25 at 10 µA, about gm/ID 6), fed by a PMOS mirror from nbias, and is W = 15 at 120 µA. Its gm falls from 1.93 mS to 0.96 mS at ff_hot at the same current, so its channel noise power halves.
- Four slow plates of 58 µm, 27 pF, for a phase-1 crossover of 4.3 to 6.3 MHz.
- The tail and pair as before.

**Result.** Same deck and method as attempt 1, ff_hot, schematic, in fF:

| Circuit | noise_ff | Phase 1 | switches | bench | OTA | Phase 2 | kT/C |
|---|---|---|---|---|---|---|---|
| first release | 0.411 | 0.365 | 0.184 | 0.115 | 0.293 | 0.147 | 0.118 |
| sink reference, four plates | 0.375 | 0.325 | 0.182 | 0.108 | 0.245 | 0.145 | 0.118 |

The loop bench gave pm1 = 70.7° at ss_cold_rc_low and 82.5° at ss_cold.

**Why it fell short.** With the sink quieter, XMdrive and S1's own noise lead what is left above the crossover. At ff_hot S1 is about 1.1 kΩ, so the pole it makes with the 2.7 pF of sense lies near 55 MHz, and the output stage's noise reaches sense over that whole band. At ss_cold the same S1 is 5.5 kΩ, which is why the crossover cannot simply move up there.
