# Model: the phase-2 time constant

**Case.** The first model bench at tt (extracted core) fitted τ from the last crossings of 1% and
0.1% of the long phase-2 step, with the value at the falling strobe edge as the settled end. It
read τ = 1703 ns, the model's span came out at 0.18 V and error_mv at 360 mV.

**Cause.** Two things. The next stage's switch kicks vout by about 1 mV as strobe falls, so the
reference at the edge itself was wrong by more than the 0.1% level. And the loop does not settle
as one pole. vout reaches 0.1% within about 110 ns (a main pole of about 13 ns), then sits on a
slow tail of 0.3 mV that decays over a few hundred nanoseconds. That tail sets the settle row's
0.036% at the end of the 400 ns phase 2.

**Fix.** The step now ends 10 ns before strobe falls. The model's τ is the first-order time
constant that leaves the settle bench's own error at the end of the nominal phase 2 (47.9 ns at
tt), so the model's sample at 1 MS/s carries the transistors' settling error. The main pole is
still fitted, from 10% to 1%, and printed as tau_main_ns. A first-order model cannot show the tail,
so it overstates the settling error for a shorter phase 2 and understates it for a longer one.
With this fix error_mv reads 0.64 mV at tt.
