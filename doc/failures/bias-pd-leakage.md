# hs_bias: power-down leakage of the control inverters

**Case.** In power-down at ff_hot (1.98 V, 105 C) the block drew 110 nA from vdd, of which 76 nA went through the off PMOS of the pd inverter.

**Cause.** Both control inverters used L = 0.15 devices, whose subthreshold leakage at 105 C on the fast corner is large for a block that must idle at nA.

**Fix.** The inverters use L = 0.5. The power-down current at ff_hot is now 34 nA, mostly the three lvt mirror PMOS (about 11 nA each at zero gate drive) leaking into the pulled-down diodes. It is 1.1 nA at ss_hot and below 0.1 nA at tt.
