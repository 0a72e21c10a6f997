# Model: vout read while the next stage's switch kicks it

**Case.** The first run of the model that takes its parameters from the noise, loop, offset and
open-loop benches read model_agreement 0.40 to 1.03 mV over the five corners
(`signoff sim signoff/hinge_sense.toml model`). At every corner the model's span was 0.07 to 0.16%
below the transistors', with the largest difference at +100 fF (0.62 mV at tt, 1.03 mV at
ff_hot). C2 from the fixture was the same at 100 kHz, 1 MHz and 10 MHz, so the fixture was not
the cause.

**Cause.** vout was read at strobe's mid-swing crossing. By then the next stage's transmission
gate has begun to turn off, and its charge has moved vout by −1.27 mV at −100 fF and −0.32 mV at
+100 fF (inl run at tt, vout against its value 5 ns earlier). The kick grows as vout falls, so it
widened the transistors' span by about 0.95 mV. 2 ns before the crossing vout sits within 9 µV
of its value 5 ns earlier at every step.

**Fix.** The model bench reads vout 2 ns before strobe's mid-swing crossing in the inl run, and
the offset bench prints vout_offset_mv at the same instant for the model's v_os. model_agreement
then reads 0.10 to 0.27 mV over the five corners (0.10 mV at tt, 0.24 mV at ff_hot), against
0.40 to 1.03 mV before (`signoff sim signoff/hinge_sense.toml model`, on the extracted blocks).

While tracing it we also saw the vref pin move by −27 µV at −100 fF and −6 µV at +100 fF at the
end of phase 2, through the bench's 1 kΩ source. The model does not carry it; it is worth about
0.3 mV at vout between the ends.
