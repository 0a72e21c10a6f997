# Noise: kT/C on the bench parts' sensor, not the simulated one

**Case.** A trial row of the noise bench at C_X = C_R = 0.5 pF and 1 pF on sense at tt read noise_ktc_ff = 0.106 fF at 27 C, the same as at the nominal 1 pF electrodes. The sense capacitance had followed the row (csense_ff = 2696 fF against 2996 fF).

**Cause.** The noise post took C_X + C_R for the kT/C term from the `.param sensor_electrode_ff` line of benches/lib/bench_parts.spice. A row's `at` sets that parameter in the deck alone, so the kT/C term kept 2 pF.

**Fix.** The noise deck prints the electrode it simulated (sensor_electrode_ff), and the post reads it from run.log and fails without it. tests/test_post.py checks the kT/C term at 0.5 pF electrodes. The model bench still takes the sensor from the bench parts, which is right while no row sets it there.
