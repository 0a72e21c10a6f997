# hs_ota: filter capacitors too far from a substrate tap

**Case.** Magic's full rules gave LU.2 (n-diffusion more than 15 um from a p-tap) at the three
filter capacitors, nfet_01v8 W = 30 L = 20, drawn as one finger 30 um tall.

**Cause.** Rows have their tap strip under the devices only, so the top of a 30 um finger is
30.3 um from the nearest tap.

**Fix.** We draw the capacitors as two fingers of 15 um, and a run whose tallest device is
over 10 um gets a second tap strip above the gates, tied to its rail through a riser of its own.
LU.2 then passed.
