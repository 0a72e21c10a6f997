# hs_ota noise, attempt 2: more gm, less input capacitance, larger phase-1 Miller capacitor

**Change.** On top of attempt 1 we made these changes:
- input pair at L = 1 µm (W = 50), which halves its gate capacitance on sense and raises gm/ID at 105 C
- tail 80 to 120 µA, mirror load W = 87, XCmiller 24 µm to hold the phase-2 crossover
- second stage 160 to 240 µA (XMdrive W = 420, XMsink W = 120)
- slow capacitor 10.8 pF, switched directly onto stage1 by a W = 40 µm transmission gate, no longer behind XRnull

**Result.** Noise bench, ss_hot at 105 C: noise_ff 0.428 fF (phase 1 0.376 fF, phase 2 0.167 fF, kT/C 0.120 fF), csense 2766 fF against 2939 fF. The phase-2 term fell below 0.17 fF. With the slow capacitor still behind XRnull, the phase-1 crossover rose to 47 MHz and noise_ff stayed at 0.51 fF. Moving it to stage1 brought the crossover to 13 MHz.

**Why it fell short.** The switch alone is much less than 1/gm of XMdrive, so the slow branch put a right-half-plane zero near 45 MHz. The phase-1 margin dropped to 56° at tt and 52° at ss_cold, and the sense spectrum peaked at 10 MHz. About 40% of the phase-1 power was still above 300 MHz, mostly the drive_r rail switch and tail and pair current noise reaching sense through the pair's gate-source capacitance.
