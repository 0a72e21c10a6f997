# hs_ota: the nulling resistor with three times the drive current

**Case.** With the drive at 360 µA and the Miller capacitor at 1.7 pF, the phase-2 loop's gain stayed between −3 and −12 dB from 15 to 50 MHz. At ss_hot one variant crossed 0 dB at 49 MHz with 38° of margin (loop bench, schematic).

**Cause.** XRnull was 1.5 kΩ, about 1/gm of the old 120 µA drive. At 360 µA 1/gm6 is 177 Ω, and 1.5 kΩ puts the left-half-plane zero near 50 MHz, where the loop had not yet fallen far enough.

**Fix.** Three L = 0.6 pieces in parallel, about 0.5 kΩ. pm = 80.5° to 83.1° over the five corners on the extracted core, with the phase-2 crossover at 9.5 to 12 MHz.
