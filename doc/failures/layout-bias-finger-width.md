# hs_bias: split NMOS fingers raised the master current

**Case.** With the first drawing of hs_bias in hinge_sense.toml, power at tt rose from 1.378 to
1.427 mW. A 5 um consumer of nbias took 11.25 uA from the extraction against 10.85 uA from the
schematic, 3.7% more. DRC and LVS were clean.

**Cause.** The 5 um NMOS of the beta multiplier and the output diode (XMn1, XMn2a to XMn2d,
XMout, XMibd and XMibm) were drawn as two fingers of 2.5 um. LVS merges the fingers, but the
model gives a 2.5 um device another threshold than a 5 um one, which moves both the core's
current, trimmed with XRcore for 5 um devices, and the ratio of XMout to the 5 um consumers in
the OTA. The schematic with each of these devices split in two gave the same 11.25 uA, while
splitting the 14 um PMOS mirrors into 7 um fingers changed nothing.

**Fix.** The NMOS mirror row has single 5 um fingers. XMn1 has a diffusion of its own between
the two pairs of XMn2 units, XMibd and XMibm share their source, and XMout is at the end. The
consumer's current from the extraction is then 10.847 uA against 10.849 uA on the schematic.
