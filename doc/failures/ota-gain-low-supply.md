# hs_ota: open-loop gain below 80 dB at 1.62 V

**Case.** The open-loop gain should be 80 dB or more over vout = 0.38 to 1.42 V, also at 1.62 V. An open-loop DC sweep of the final sizes with an ideal 10 uA bias gave these results.

| Corner, supply | 0.38 V | 0.9 V | 1.3 V | 1.42 V |
|---|---|---|---|---|
| tt, 1.8 V | 77.0 dB | 80.2 dB | 79.0 dB | 77.8 dB |
| tt, 1.62 V | 69.8 dB | 71.9 dB | 68.2 dB | 59.5 dB |
| ss 105 C, 1.62 V | 72.5 dB | 75.5 dB | 71.4 dB | 59.9 dB |
| ff 105 C, 1.62 V | 72.3 dB | 75.2 dB | 70.9 dB | 60.2 dB |
| ff 105 C, 1.98 V | 76.9 dB | 81.0 dB | 80.5 dB | 79.8 dB |

**Cause.** The first-stage output sits one pfet_01v8 source-gate voltage (1.1 to 1.3 V) below vdd. At 1.62 V that leaves about 0.13 V across the input pair at ss_cold, so its output conductance rises. At vout = 1.42 V the drive device has 0.2 V and leaves saturation.

**Tried.** An lvt drive device (pfet_01v8_lvt, W = 360, L = 1) gives the pair headroom but only 73 dB at tt and 1.8 V, because of its low gm/gds. A shorter input pair (L = 1) gains 3 dB at ss_cold and loses 2 dB at tt.

**Still open.** The loop bench reads a DC loop gain of 80.2 dB at tt, 70 dB at ss_cold, 76 dB at ss_hot and 80 dB at ff_hot, all at vout = 0.9 V. The INL and settling benches will show whether the deficit matters.
