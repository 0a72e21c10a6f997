# hs_ota noise margin, attempt 1: larger phase-1 capacitor with the tail and pair scaled

**Aim.** The noise row read 0.399 fF at ff_hot on the extracted core and 0.411 fF on the schematic, against 0.4 fF. We aimed at 0.34 fF or less at every corner on both netlists, with the estimate's method unchanged.

**Change.** The plan's lever: the phase-1 compensation capacitance 1.5 times larger (a third 58 µm slow plate, 20.2 pF in all) with the tail at 180 µA (XMtail W = 90), the pair at W = 75 and the loads at W = 130, so that the autozero still slews back within the 300 ns phase 1 of 2 MS/s.

**Result.** The noise deck that `signoff sim signoff/hinge_sense.toml noise --corner ff_hot --schematic` wrote, run again with hs_ota changed as above. The split of the phase-1 power comes from ngspice's per-device noise summary of the same deck; "switches" is hs_switches, "bench" the bench's 1 kΩ reference resistors, sampler and drivers, and all terms are referred to the input in fF.

| Circuit | noise_ff | Phase 1 | switches | bench | OTA | Phase 2 | kT/C |
|---|---|---|---|---|---|---|---|
| first release | 0.411 | 0.365 | 0.184 | 0.115 | 0.293 | 0.147 | 0.118 |
| third slow plate alone | 0.399 | 0.351 | 0.183 | 0.110 | 0.279 | 0.147 | 0.118 |
| third plate, tail and pair scaled | 0.417 | 0.368 | 0.176 | 0.123 | 0.299 | 0.155 | 0.118 |

The loop bench on the same copy gave pm1 = 55.1° at ss_cold_rc_low (the worst crossing) and 65.8° at ss_cold.

**Why it fell short.** The phase-1 noise at sense is flat at about 10 nV/√Hz from 100 kHz to 50 MHz, well past the 7 to 12 MHz crossover. Above the crossover the loop no longer holds vout, so the output stage's current noise (the sink 60 µV, XMdrive 39 µV of the 121 µV) reaches sense through S1, and the slow branch's 0.5 kΩ lets the loop gain level off near 0 dB up to about 30 MHz. A larger capacitor narrows only the pair's band. The wider pair added 90 fF to sense, which raises every sense-referred term, and the larger tail raised the pair's share in phase 2.
