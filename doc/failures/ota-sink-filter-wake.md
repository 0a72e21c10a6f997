# hs_ota: sink filter too slow for wake-up

**Case.** After the sink got its own 200 kOhm, 8.4 pF filter (the noise attempts), the whole
`signoff run` printed wake_us of 6.4 to 8.4 us against 5 us, ready_error_pct up to 37% and
inl_mv up to 338 mV.

**Cause.** In power-down nbias is at vss, so the filter capacitor starts empty. After pd falls it
charges with a time constant of about 1.7 us, and the sink current, and with it the OTA's
output stage, comes up over several microseconds.

**Fix.** A small lvt transmission gate bypasses the filter resistor while the sequencer's ready
is low, that is in power-down and through the hold. The filter then tracks nbias within the
bias's own wake time, and the bypass opens at the clock edge that raises ready, in phase 1.
hs_ota has a ready pin for it; the block benches hold it high. Afterwards the wake bench gave
4.39 us and 0.012% at ss_cold, and the inl bench 0.56 mV at ss_hot (schematic, `signoff sim`).
