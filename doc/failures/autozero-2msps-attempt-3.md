# Autozero at 2 MS/s, attempt 3: the slow zero near 11 MHz

**Change.** On top of attempt 2, four slow resistors in parallel (0.5 kΩ), which put the slow branch's zero near 11 MHz, above the crossover at the ss corners, so that no slow doublet is left in phase 1. The loop gain then no longer levels off above 0 dB at the fast corners. Later changes for the offset over supply (switches-offset-supply.md) made S1 an NMOS of W = 14 with 1.5 kΩ of poly, and the phase-2 loop took a 1.7 pF Miller capacitor behind 0.5 kΩ (ota-null-resistor.md).

**Result.** Schematic figures come from the scratch decks of attempts 1 and 2, extracted ones from `signoff sim signoff/hinge_sense.toml settle offset loop noise convert power startup pd --samples 0` on the committed circuits before the NMOS dummy went from W = 11.45 to 11.55.

| Case | pm1 ss_cold | pm1 ss_hot | memory 2 MS/s ss_cold | memory 2 MS/s ss_hot | noise ff_hot |
|---|---|---|---|---|---|
| four slow resistors, S1 W = 20 CMOS, schematic | 74.0° | 87.1° | −0.015 mV | −0.011 mV | 0.321 fF |
| as committed, schematic | 70.8° | 86.9° | −0.020 mV | −0.017 mV | 0.331 fF |
| as committed, extracted | 69.5° | 85.5° | −0.063 mV | −0.045 mV | 0.323 fF |

On the extracted core memory is −0.042 to −0.055 mV at 1 MS/s and −0.045 to −0.076 mV at 2 MS/s over the five corners, settling 0.008% to 0.019% at 1 MS/s and 0.018% to 0.033% at 2 MS/s, and the worst crossing (ss_cold_rc_low) keeps pm1 = 60.3° on the schematic. The extracted core adds about −0.03 mV of memory at every corner, a drift that builds during the measured phase 2 and is gone in the next phase 1, so it is not the phase-1 settling.

**Cost.** The supply power at tt went from 0.68 to 1.38 mW (tail 240 µA, sink 360 µA), within the 2.2 mW row.
