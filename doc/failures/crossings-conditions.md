# Crossings script: settle at 2 MS/s counted as failed

**Case.** The first `make crossings` run after the memory figure joined the settle bench wrote "6 of 42 runs failed": each settle run at 2 MS/s "did not print memory_mv".

**Cause.** crossings/run.py required every point of a bench to print every figure that any point printed. The settle deck skips its memory run at 2 MS/s, where no row reads it, so those points print one figure fewer by design.

**Fix.** A point is compared only with the points of the same conditions (the same text after the corner, such as clock_mhz=2), and tests/test_crossings.py has a case for each side. The run on c09a7ae then read 0 of 42 failed.
