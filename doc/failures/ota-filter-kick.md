# hs_ota: filtered sink bias kicked by vout

**Case.** With the bias filter feeding both the tail and the sink, the settle bench at tt gave
0.27% at 1 MS/s and 0.43% at 2 MS/s against 0.1%. vout ended a normal phase 2 at 1.3485 V
against 1.3471 V after the long one.

**Cause.** Each phase change moves vout by up to 0.45 V, which couples through the sink's
gate-drain capacitance into the filtered node. Behind 50 kOhm and 4.2 pF it recovers over about
1 us, so the sink current, and with it vout, drifts through the next phase 2.

**Fix.** The sink's gate is back on nbias, whose diode recovers in a few ns; only the tail, whose
drain hardly moves, stays on the filtered node. The settle bench at tt then gave 0.017% at
1 MS/s and 0.059% at 2 MS/s (schematic). The price was noise: the first whole `signoff run`
printed 0.77 to 0.80 fF, against 0.52 to 0.54 fF with both filtered, since the bias diode's
noise again reaches vout through the sink. The same run still missed settling at ss_hot
(0.120%).
