# Phase generator leakage in power-down

**Case.** The first whole `signoff run` put pd_current at 1.99 uA at ff_hot against 2 uA. An
operating-point listing of the pd bench showed the phase generator's output inverters (W up to
5 um at L = 0.15 um) leaking 0.1 to 0.3 uA each at 105 C, about 1.8 uA in all.

**Cause.** Minimum-length 1.8 V devices have strong drain-induced barrier lowering, so their
off-current at ff_hot is high, and the generator stays powered in power-down to hold phase 1.

**Fix.** Every device of hs_phases is now L = 0.25 um. The pd bench at ff_hot fell to 0.16 uA,
and the phases bench still gives a gap of 7.6 ns, early-to-late 1.7 ns and a strobe lead of
3.9 ns at ff_hot (schematic, `signoff sim ... phases`).
