# hs_ota noise, attempt 3: tail capacitor and a resistor in the slow branch

**Change.** On top of attempt 2 we made these changes:
- a 2.2 pF pfet_01v8 gate capacitor on the tail node (W = 30, L = 10), which takes the tail and pair current noise above the loop bandwidth away from the pair's gate-source path to sense
- three res_high_po pieces in parallel (about 0.5 kΩ) in series with the slow-capacitor switch, about 1.5/gm of XMdrive, so that the slow branch's zero lies in the left half-plane
- slow capacitor 13.4 pF (two plates of 58 µm), for a phase-1 crossover of 11 MHz at tt

The total MIM in the OTA is 14.6 pF. The OTA draws about 390 µA at tt.

**Result.** Noise bench at 105 C:

| Corner | noise_ff | Phase 1 | Phase 2 | kT/C |
|---|---|---|---|---|
| tt | 0.394 fF | 0.340 fF | 0.159 fF | 0.119 fF |
| ss_cold | 0.385 fF | 0.325 fF | 0.168 fF | 0.120 fF |
| ss_hot | 0.385 fF | 0.325 fF | 0.168 fF | 0.120 fF |
| ff_hot | 0.405 fF | 0.355 fF | 0.154 fF | 0.118 fF |

The loop bench gave pm_deg 85.3° and 84.4°, and pm1_deg 81.9° and 77.4°, at tt and ss_cold. The settle bench gave 0.027% and 0.072% at 1 MS/s, and 0.037% and 0.096% at 2 MS/s (tt, ss_cold).

**Why it fell short.** The row is met at tt, ss_cold and ss_hot but is missed at ff_hot by 0.005 fF. On sense at ss_hot, the switches (the drive_r rail switch 47 µV, S1 39 µV, the vr and vref switches 20 µV) give 64 µV of the 106 µV, or 36% of the power. Their noise is kT/C of the sense-node capacitances, spread to several GHz, and no OTA change removes it. Of the OTA's share, the sink's own channel noise above the phase-1 crossover is the largest part (50 µV, 22%). A 320 µA second stage made ff_hot worse (0.416 fF). The next step would be a sink biased at a lower gm/ID from a degenerated local reference, or a larger phase-1 capacitor once the MIM allowance permits it.
