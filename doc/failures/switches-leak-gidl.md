# Sense leakage: gate-induced drain leakage of S1 and its dummy

**Case.** After S1 became an NMOS alone with W = 11.45 and 11.7 dummies, the leak bench read 31 pA into sense at 105 C on the schematic (limit 10 pA), and the 2 MS/s settle error at ss_hot rose to 0.14%: vout drooped 0.55 mV over the bench's 4 µs reference phase.

**Cause.** The leak bench run with one device left out at a time (ff, 105 C): S1 gave −34 pA, the NMOS dummy −56 pA and the PMOS dummy +59 pA. Most of it does not scale with junction area. S1's gate sits at 0 V against sense at 0.9 V, which makes gate-induced drain leakage, and the dummies are on in phase 2. Halving the PMOS dummy's 3 µm diffusions took the sum to −41 pA, not towards zero.

**Fix.** The PMOS dummy has plain diffusions, and an off PMOS (gate on vdd, W = 16.5) on sense leaks the other way by its own gate-induced leakage. Over the five corners at 105 C the leak bench reads 3.2 to 4.6 pA on the schematic (`signoff sim signoff/hs_switches.toml switches --schematic`) and 0.24 to 1.68 pA on the extraction (`signoff run signoff/hs_switches.toml`). Magic gives sense more diffusion than the schematic's 0.29 µm per µm of width, so we set the width between the two netlists.
