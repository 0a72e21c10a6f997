# Noise estimate: the floor under the 0.25 fF stretch row

**Case.** The stretch row asks for 0.25 fF of input-referred noise at 105 C. The estimate counts the noise that phase 1 holds on sense, the phase-2 noise at vout and the kT/C of C2, C_X and C_R, and it stays as the specification writes it.

**Measurement.** ngspice's per-device summary of the phase-1 .noise in the noise deck of the whole `signoff run signoff/hinge_sense.toml` (extracted core), referred to the input through the run's own sense capacitance. "switches" is hs_switches with S1's series poly, "bench" is the bench's 1 kΩ sources on vr and vref, its sampler and its drivers.

| Corner | switches | bench | both | kT/C | floor | OTA, phase 1 | noise_ff |
|---|---|---|---|---|---|---|---|
| tt | 0.196 | 0.099 | 0.219 | 0.119 | 0.249 | 0.159 | 0.328 |
| ss_hot | 0.200 | 0.097 | 0.222 | 0.120 | 0.252 | 0.139 | 0.322 |
| ff_hot | 0.190 | 0.102 | 0.216 | 0.118 | 0.246 | 0.166 | 0.328 |

All figures in fF. The floor is the switches, the bench and kT/C added in power, before any OTA noise in either phase, and it is 0.246 to 0.252 fF. The switches' share is the kT/C of the sense node's capacitances (the drive_r rail switch, S1 and its poly, the plate switches) spread to several GHz, above any loop bandwidth.

**Why the row is out of reach.** Under this method the floor alone meets or passes 0.25 fF, so the row would need a different estimate (one that counts the switch noise once and removes the 1/f and low-frequency noise that double sampling cancels) or a different sense node. We keep the row printed, as a stretch row, unmet at 0.322 to 0.328 fF.
