# hs_switches: wiring in parallel with C2

**Case.** The first extracted hs_switches had 6.1 fF of wiring from sense to vout and 11.3 fF
from sense to bottom, of which the note on metal 4 over a MIM explains 9.2 fF. Both lie across
C2 in phase 2, 17 fF together, which would lower the gain by about 9%.

**Cause.** C2 sat over the row of S1 and its dummy, with its bottom plate over the wires of
sense. The tracks of each channel were in alphabetical order, which put the sense track beside
the vout track, and the spines followed the port order, with the sense spine beside vout.

**Fix.** C2 now sits over the drive switches. In each channel the sense track lies nearest its
row with a supply track beside it, and an empty track parts the two rows' groups. The spines run
vdd, sense, vss. Extracted, sense to vout is now 3.0 fF and sense to bottom 3.5 fF, of which 2.3
fF is what a lone C2 extracts with the strips of the note on metal 4.
