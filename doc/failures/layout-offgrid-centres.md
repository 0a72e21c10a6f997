# core layout: contacts 5 nm too narrow off the grid

**Case.** The first hs_ota failed ct.1 (an mcon 0.165 um wide), via.1a (a via longer than 0.15
um) and Magic's via.5a (met1 enclosure of via1) at a few gate contacts.

**Cause.** The gate contacts sit at the middle of each group of up to four fingers, which is
seldom on the 5 nm grid. The script rounded each edge of a cut to the grid by itself, so a cut
centred between two grid points came out one step narrower or wider.

**Fix.** We round a centre to the grid first and draw the cut around it, and round
the origin of each array of cuts the same way. The markers went away, with no other change.
