# Wake bench: numerical noise at the default reltol

**Case.** After the noise margin work the wake bench read 5.39 µs at ff_hot_1v62 (limit 5 µs) and ready_error 0.110% (limit 0.1%) in a whole `signoff run`. The samples after power-down, against the settled one, were −0.555, −0.005, −0.467 and −0.271 mV, so a sample inside 0.45 mV was followed by two outside it.

**Cause.** The same deck with signoff's own start-up file and reltol = 1e-5 gave −0.008, −0.002, −0.005 and −0.001 mV. Nothing in the circuit moved between the samples (nbias_sink and sink_ref agree within 0.2 mV from 4.5 µs on): the excursions were the simulator's, at the project's default reltol of 1e-4, as the settle and offset benches had shown before (settle-numerical-noise.md).

**Fix.** The wake bench runs at reltol = 1e-5 and vntol = 1e-7, like settle and offset. It takes about 1.5 times as long.
