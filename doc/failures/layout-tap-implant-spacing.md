# core layout: tap implants closer than 0.38 um

**Case.** The first drawing of hs_switches failed KLayout's psdm.1 and nsdm.1 (0.38 um spacing
of the select implants) at every gap between two transistors of a row: 11 markers, all on the
tap strips.

**Cause.** Each transistor had a tap strip of its own, 0.6 um wider than its diffusion on the
left. With 1 um between devices, the implants of two neighbouring strips, each 0.125 um past its
tap, came 0.15 um apart.

**Fix.** A row now draws one tap strip under each run of transistors, between resistors, and
each device only marks its span. Both decks then passed on hs_switches.
