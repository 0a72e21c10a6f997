# settle bench: numerical noise at the 0.1% level

**Case.** After the S1 dummy change, the whole `signoff run` printed 0.108% at tt in the settle
bench, where the same circuit had given 0.03%. The phase-2 samples at tt varied from period to
period by about 0.3 mV with nothing in the circuit changing between periods.

**Cause.** The configuration runs ngspice at reltol = 1e-4, which on a 1.35 V output is 0.14 mV,
a third of the 0.45 mV that the row allows.

**Fix.** The settle and offset benches set reltol = 1e-5 and vntol = 0.1 uV for themselves. The
settle bench at tt then gave 0.035% (0.044% at 2 MS/s), at about twice the run time.
