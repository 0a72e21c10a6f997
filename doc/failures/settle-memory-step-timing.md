# Settle bench: memory figure read the proof mass's own step

**Case.** The first version of the memory run stepped dC from −100 to +100 fF 0.3 periods into the phase 1 before the measured sample, 300 ns before phase 1 ends at 1 MS/s and 150 ns at 2 MS/s. On the extracted core it read −0.127 mV at ss_cold (row memory, ±0.1 mV) and 8.5 mV at ss_cold at 2 MS/s.

**Cause.** A step of dC moves charge onto sense, and the phase-1 loop (4.2 MHz at ss_cold with 27 pF of slow capacitance) must settle it again before S1 opens. Comparing the memory run with the constant +100 fF run at 2 MS/s showed sense recovering from the vout step at the start of phase 1, then a second 31 mV disturbance when dC stepped, still 0.8 mV off when S1 opened. The figure was mostly that step, not the history of earlier samples.

**Fix.** The memory run now steps dC 0.2 periods into phase 1, as the inl bench does (0.2 µs into the 0.6 µs phase 1). The same extracted ss_cold decks, run again: −0.017 mV at 1 MS/s and 0.83 mV at 2 MS/s. With the step at the start of phase 1 (0.05 periods in) they read −0.020 and 0.48 mV. A proof mass that jumps full scale late in phase 1 still leaves that much error in the next sample, and the datasheet says so.
