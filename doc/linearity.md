# Model linearity record

Written by `make linearity` (`python3 -m hinge_sense.records linearity`) from commit 00d44f4, a clean tree, on 2026-12-25.
The model bench ran at every locked corner through `signoff sim` on the extracted core, and
the readout model then ran 201 steps of dC from -100 to +100 fF under the sequencer's
RTL, without its noise. These are figures of the model, not of the transistors.

The model's only term that is not linear is the second-order bow that the block runs give
(the mean of the +100 and -100 fF outputs against the output at dC = 0). Its best-fit INL is
two thirds of the bow, so this record shows the bow's share of the transistors' INL and
nothing of their odd-order bending, which the 11-step inl row holds on the transistors.

| Corner | C2 (fF) | Bow (mV) | Gain (mV/fF) | Model INL, 201 steps (mV) | Against 2.25 mV | Model against transistors, 11 steps (mV) | Against 4.5 mV |
|---|---|---|---|---|---|---|---|
| tt | 200.15 | +0.496 | 4.4951 | 0.329 | met | 0.636 | met |
| ss_cold | 227.08 | +0.640 | 3.9611 | 0.425 | met | 0.740 | met |
| ss_hot | 226.61 | +0.101 | 3.9692 | 0.067 | met | 0.840 | met |
| ff_hot | 175.36 | +0.141 | 5.1293 | 0.093 | met | 1.218 | met |
| ff_hot_1v62 | 175.56 | -0.182 | 5.1232 | 0.121 | met | 0.557 | met |
