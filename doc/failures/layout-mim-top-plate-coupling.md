# core layout: Magic counts metal 4 over a MIM as more capacitance

**Case.** The first extracted hs_switches had 11.3 fF of wiring between bottom and sense, beside
the 200 fF of C2 itself, and so in parallel with it in phase 2, which would lower the gain by
5.6%. A lone cap_mim_m3_1 drawn as the kit's cell draws it, with metal 4 over the whole top
plate, extracted 2.9 fF between its plates at 5 um, 9.2 fF at 9.85 um and 50 fF at 24 um.

**Cause.** The figures grow with the area, about 0.09 fF/um². Magic counts the metal 4 over the
plate as wiring to the metal-3 bottom plate, through the capm that in silicon lies between them
on the top plate's own net. The kit's model already holds the area and the perimeter of the
capacitor.

**Fix.** The top plates are reached by 1 um strips of metal 4, one for every 12 um of plate,
joined by a bar above the plate. The lone 9.85 um capacitor then extracted 2.3 fF, and the two
58 um ones of hs_ota 135 fF, 1% of their value.
