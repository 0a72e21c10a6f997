# Model noise record

Written by `make noise-record` (`python3 -m hinge_sense.records noise`) from commit c67a695, a clean tree, on 2026-12-25.
The model bench ran at every locked corner at 105 C through `signoff sim` on the extracted
core, and the readout model then took 1048576 samples at dC = 0 and 1 MS/s under the
sequencer's RTL, with its noise drawn from seed 1. The estimate is the noise row's: .noise of the
phase-1 and phase-2 loops plus kT/C of C2, C_X and C_R, from the same bench run. The record's
rms is referred to the input through the model's C2. These are figures of the model.

The band noise is integrated from averaged Hann spectra of 65536-sample segments
(15.3 Hz bins) up to 100 Hz, and the dynamic range sets it against a full-scale sine of
0.45 V peak.

| Corner | Estimate (fF rms) | Record (fF rms) | Record against estimate (%) | Record against 0.4 fF | Noise in 100 Hz (uV rms) | Dynamic range in 100 Hz (dB) |
|---|---|---|---|---|---|---|
| tt | 0.3857 | 0.3853 | -0.1 | met | 22.85 | 82.9 |
| ss_cold | 0.3532 | 0.3528 | -0.1 | met | 18.56 | 84.7 |
| ss_hot | 0.3532 | 0.3528 | -0.1 | met | 18.56 | 84.7 |
| ff_hot | 0.3985 | 0.3980 | -0.1 | met | 26.87 | 81.5 |
| ff_hot_1v62 | 0.3650 | 0.3646 | -0.1 | met | 24.68 | 82.2 |
