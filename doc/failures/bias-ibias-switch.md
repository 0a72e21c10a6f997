# hs_bias: ibias series switch starved at ss_cold

**Case.** The series switch between ibias and its diode was first an nfet_01v8 of W = 1, L = 0.15. At ss_cold the ibias pin rose to 1.55 V and, with bias_ext high, the output diode carried 4.2 uA against 10 uA on the pin.

**Cause.** The switch passes the diode's 0.73 V from a gate at 1.62 V. With body effect its threshold at −40 C is close to 0.9 V, so it was nearly off. The chip's current source behind the pin then ran out of headroom and delivered 4 uA.

**Fix.** The switch is an nfet_01v8_lvt of W = 2, L = 0.5. The pin sits at 0.82 V at ss_cold, and the output carries 10.4 uA for 10.5 uA on the pin. Its leakage from the pin in power-down is 0.17 nA at ff_hot.
