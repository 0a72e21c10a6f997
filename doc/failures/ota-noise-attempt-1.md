# hs_ota noise, attempt 1: own filter for the sink gate

**Change.** The sink (XMsink) took its gate from nbias unfiltered, so the thermal noise of the bias diode reached vout with a current gain of 16. We gave the sink an RC filter of its own (200 kΩ of res_high_po and two 4.2 pF gate capacitors, corner near 95 kHz) and kept the tail on the existing filter, so that vout steps kicking the sink gate do not move the tail.

**Result.** Noise bench, ss_hot at 105 C:

| Circuit | noise_ff | Phase 1 | Phase 2 | kT/C |
|---|---|---|---|---|
| before (sink on nbias) | 0.771 fF | 0.719 fF | 0.248 fF | 0.120 fF |
| sink filter | 0.525 fF | 0.466 fF | 0.210 fF | 0.120 fF |

**Why it fell short.** The bias block had been 54% of the phase-1 power, and it is now below 2%. The remaining 143 µV on sense is spread over the sink's own channel noise (18%), the input pair (26%), the drive_r rail switch (10%), the tail (9%), XMdrive (7%) and S1 (5%). About half of the power lies above 100 MHz, outside the phase-1 loop. The phase-1 loop crossed over at 18 MHz, because the 1.5 kΩ nulling resistor (mostly contact resistance at L = 0.5 µm) sat in series with the slow capacitor.
