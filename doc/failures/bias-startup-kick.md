# hs_bias: slow start at ss_cold with pd low

**Case.** The first start-up device (XMkick) joined core_p to core_n. In the startup bench at ss_cold with pd low throughout the 10 us ramp, the master current was still near zero at 90% of vdd, and start_low_us read 0.42 us. With pd held high the start took 0.35 us after pd fell.

**Cause.** The source of XMkick rose with core_n to about 0.5 V while its gate (the start node) sat near 1.2 V. Its gate drive of 0.7 V was below its threshold at −40 C with body effect, so it held core_p near 1.1 V and barely turned the PMOS mirror on. The loop sat in that half-started state until vdd reached about 1.52 V.

**Fix.** XMkick now pulls core_p to vss (W = 1, L = 0.5), so its gate drive is the whole start node. The worst start is 0.13 us at ss_cold, with start_low_us = 0 at every corner.
