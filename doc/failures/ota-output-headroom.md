# hs_ota: second stage out of headroom at 1.62 V

**Case.** At the fifth corner the positive full scale reaches about 1.42 V with the MIM low,
and up to 1.45 V with the offset allowance, 0.17 V under a 1.62 V supply. The phase-2 loop gain
at 1 Hz, with vout moved by a DC source in series with the bench's DC-path inductor, fell off
sharply there.

| vout | ff_hot_1v62 | ss_cold | ss_hot | tt |
|---|---|---|---|---|
| 0.90 V | 46.9 dB | 48.1 dB | 51.9 dB | 54.7 dB |
| 1.35 V | 38.8 dB | 44.0 dB | 45.1 dB | 53.1 dB |
| 1.45 V | 21.6 dB | 36.0 dB | 30.0 dB | 51.7 dB |

**Cause.** XMdrive (W = 420, 240 µA, gm/ID 12.7) needs about 0.16 V across it to stay
saturated, so at 1.45 V it runs into triode and the second stage's gain collapses.

**Fix.** The second stage now runs at 120 µA with XMdrive at W = 600 (gm/ID 15.8, weak
inversion), so its saturation voltage is about 0.13 V. The same sweep then gives 52.3, 47.5 and
37.4 dB at ff_hot_1v62 (0.90, 1.35 and 1.45 V) and 57.1, 56.0 and 54.9 dB at tt. The phase-2
margin went from 85° to 78°.

The second stage's lower gm moved the slow branch's zero (three L = 0.5 um pieces, 0.5 kΩ) so
that the phase-1 margin fell to 44.2° at ss_cold, under the 45° limit. Two pieces of L = 1 um in
parallel (about 1 kΩ) put the zero near 12 MHz and give 59.6° at ss_cold and 84.4° at tt. The
phase-1 noise term grew by about 3% (noise_ff 0.396 fF at tt, 105 C, from 0.391).
