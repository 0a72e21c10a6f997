# hs_phases: metal 1 enclosure at the ends of a strap

**Case.** With the straps that join each delay node in its row, KLayout gave m1.5 and Magic
met1.5 (0.06 um enclosure of an mcon in one direction) at the last gate contact of two straps.

**Cause.** The strap was 0.26 um tall, centred on the gate contacts, and ended 0.13 um past the
last contact's centre. The mcon at its end was enclosed by 0.045 um on every side but the one
below, where the riser began.

**Fix.** The strap and the metal that drops to each contact now reach 0.15 um above the contact
centres, which gives 0.065 um above and 0.06 um below every contact. Both decks then passed.
