# hs_ota: input pair in triode at ss_cold

**Case.** The first cut used a mirror load of gm/ID 8 (W = 20, L = 1). In the loop bench at ss_cold (1.62 V, −40 C) the phase-2 crossover fell to 3.0 MHz against 10 MHz at tt, and the DC gain to 63 dB.

**Cause.** The diode-connected pfet_01v8 load needed 1.31 V of source-gate voltage, so the mirror node sat at 0.31 V with the tail at 0.26 V. XMin1 ran with 44 mV across it, in triode, and the gain from inn (the feedback input) collapsed.

**Fix.** The load runs at gm/ID 12 (W = 58), which lifts the mirror node by about 90 mV. At ss_cold the crossover is now 8.0 MHz, the phase margin 78° and the DC gain 70 dB. The gain stays short of its 80 dB target there (see ota-gain-low-supply.md).
