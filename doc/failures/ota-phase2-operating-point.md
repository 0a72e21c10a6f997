# loop bench: no phase-2 operating point at ss_cold

**Case.** The phase-2 run of the loop bench found no crossover at ss_cold.

**Cause.** In phase 2 only C2 ties sense to vout, so the operating point of sense is set by leakage. At −40 C the leakage balance put vout at 1.6 V, with the OTA railed.

**Fix.** The loop and noise benches tie vout to sense with a 1 TH inductor. It gives the operating point that the charge held from phase 1 gives the real circuit, makes no noise, and is open above 1 Hz. The AC sweeps start at 1 Hz (loop) and 10 Hz (noise).
