# Autozero at 2 MS/s, attempt 2: a sink that can pull vout down

**Change.** On top of attempt 1 (S1 at W = 20), the sink at 360 µA, 1.5 times the tail (XMsink W = 45), and the drive at W = 900, L = 0.5 for the same gm/ID at three times the current. The shorter drive keeps stage1's capacitance low, so that the second pole stays well above the slow branch's zero, where the phase-1 loop is left with the Miller capacitor alone.

**Result.** Schematic, from the same scratch decks as attempt 1.

| Corner | pm1 | phase-1 crossover | memory at 2 MS/s |
|---|---|---|---|
| ss_cold | 87.2° | 11.7 MHz | +0.009 mV |
| ss_hot | 90.8° | 15.7 MHz | +0.069 mV |
| ff_hot | 88.4° | 26.8 MHz | −0.023 mV |
| ff_hot_1v62 | 87.8° | 21.3 MHz | −0.024 mV |

Memory was within 0.1 mV at every locked corner. Noise read 0.338 fF at ff_hot, against the 0.34 fF that we hold on both netlists.

**Why it fell short.** The slow branch's 1.15 kΩ times the pair's 2 mS is 2.3, so above the slow zero near 5 MHz the phase-1 loop gain levels off above 0 dB and crosses only near 27 MHz at ff_hot. The pair and its loads then filled that band: their share of the phase-1 power at ff_hot rose to 0.162 fF, from 0.121 fF before attempt 1. The settling was bought with noise margin.
