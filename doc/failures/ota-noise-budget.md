# hs_ota: noise estimate over its limit

**Case.** The noise bench at 105 C gave 0.72 fF at tt on the first cut, against the specification's 0.4 fF. The phase-1 term was 0.67 fF (budget 0.15 fF) and the phase-2 term 0.24 fF (budget 0.08 fF).

**Cause.** A breakdown of the phase-1 .noise at sense showed 44% of the power from the bias block (mostly the thermal noise of its output diode). The sink mirrors nbias with a gain of 16, and above the loop bandwidth that current noise reaches vout and, through S1, sense.

**Fix.** An RC filter (50 kΩ of res_high_po and a 4.2 pF gate capacitor) now feeds the tail and the sink. The estimate dropped to 0.53 fF at tt (phase 1 0.48 fF, phase 2 0.20 fF), 0.52 fF at ss_cold and ss_hot, and 0.54 fF at ff_hot.

**Still open.** The row is still missed. What remains in phase 1 is spread over the sink (20%), the input pair (26%), the tail (8%), the drive_r rail switch (8%) and XMdrive (7%). The kT/C of the 2.8 pF sense node alone is 43 uV at 105 C, or 0.135 fF after referral, so the phase-1 budget of 0.15 fF cannot hold the OTA as well. The same charge is also counted a second time as the kT/C term.

**Later.** The sink's gate was then taken off the filter to cure a settling error
(ota-filter-kick.md), which raised the estimate to 0.77 to 0.80 fF, and was put back on a
larger filter of its own in the three recorded attempts at this row (ota-noise-attempt-1.md
to ota-noise-attempt-3.md).
