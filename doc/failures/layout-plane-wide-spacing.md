# hs_ota: vss plane 0.2 um from the tracks through it

**Case.** With the holes of the vss plane cut 0.2 um round each track of another net, KLayout
gave 17 markers of m2.3ab and Magic met2.3b, "Metal2 > 3um spacing to unrelated m2 < 0.28um".

**Cause.** Metal 2 wider than 3 um needs 0.28 um to unrelated metal 2, and the plane is one
polygon many microns wide.

**Fix.** The holes are 0.29 um round each track (WIDE in layout/core.py). Both decks then passed.
