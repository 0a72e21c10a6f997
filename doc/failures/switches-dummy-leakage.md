# hs_switches: S1 dummy leakage droops the long phase 2

**Case.** The whole `signoff run` after the noise work missed settling at ss_hot, 0.102% against
0.1%, on the negative step. vout was settled 0.3 us into phase 2 and then rose linearly by
0.19 mV over the settle bench's 4 us reference phase 2.

**Cause.** At 105 C the junctions on sense leak about 12 pA, which C2 integrates. The half-size
dummy pair added an NMOS and a PMOS with both diffusions on sense; the PMOS's n-well junction
at vdd dominated. We tried a longer S1 (L = 0.5 um, widths scaled): 0.105% at ss_hot, so no
better. Without any dummy the error fell to 0.054% at ss_hot, at an offset of -6.4 mV at tt.

**Fix.** The dummy is now one PMOS, W = 2 um, sized in the offset bench so that its charge
balances the net charge of S1's two halves. The settle bench gave 0.036% at ss_hot and 0.035%
at ff_hot (0.052% and 0.047% at 2 MS/s), and the nominal offset at tt is +2.5 mV (schematic,
`signoff sim`).
