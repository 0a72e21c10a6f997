# Autozero at 2 MS/s, attempt 1: tail and pair doubled

**Aim.** At 2 MS/s the memory between samples read 0.16 mV at ss_cold and −0.53 mV at ss_hot on the extracted core, with dC stepped at the start of the measured sample's phase 1 (`signoff sim signoff/hinge_sense.toml settle --corner ss_cold,ss_hot` with the memory run kept at both rates). The phase-1 loop crossed at 4.1 MHz at ss_cold and 4.4 MHz at ss_hot, and sense recovered with a time constant of about 46 ns (schematic, the same deck with sense and the OTA's nodes saved). We aimed at 25 ns or less at the ss corners with noise and pm1 held.

**Change.** The tail at 240 µA (XMtail W = 120), the pair at W = 100 and the loads at W = 174, so that the pair's gm doubles with the phase-1 capacitance kept at 27 pF. The Miller capacitor went to 2.3 pF to keep the phase-2 crossover near 8 MHz, and S1 to W = 20 to move its pole up.

**Result.** Schematic, from scratch copies of the settle deck at 2 MS/s (memory run only) and of the loop and noise decks, with the circuits changed as above.

| Case | pm1 ss_cold | pm1 ss_hot | memory ss_cold | memory ss_hot | noise ff_hot |
|---|---|---|---|---|---|
| before | 74.6° | 86.5° | | −0.28 mV | 0.335 fF |
| tail, pair, Miller and S1 | 68.2° | 73.2° | −0.030 mV | −0.200 mV | 0.337 fF |
| the same, slow switch W = 120 | 66.6° | 70.6° | | −0.78 mV | |
| the same, S1 W = 30 | | | | vout at the rail | |

**Why it fell short.**
- At ss_hot sense still recovered with about 29 ns, the doublet of the slow branch: 1.15 kΩ of poly and the switch's own resistance with 27 pF put its zero near 5 MHz, under the new 9.8 MHz crossover.
- The tail's whole current flows through the slow capacitor into vout at the start of phase 1, while the first stage is steered hard. With the tail at 240 µA and the sink at 120 µA the sink could not pull vout down. A faster sense (S1 at W = 30) or a larger tail then left vout at the rail for the whole of phase 1, and the next phase 2 saturated.
- A wider slow switch pulls stage1 harder when it closes, so the first 100 ns of phase 1 got worse.
