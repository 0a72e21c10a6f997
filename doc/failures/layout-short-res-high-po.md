# hs_ota: res_high_po_0p35 of L = 0.5 um fails Magic's width rule from GDS

**Case.** XRnull (res_high_po_0p35, L = 0.5 um) fails P+poly.1a in Magic's full rules, "xhrpoly
resistor width < 0.35um", as did XRslow1 to XRslow3 while they were 0.5 um long too. KLayout's
deck passes them, and LVS matches them at L = 0.5.

**Cause.** Reading GDS, Magic finds the contact heads of a precision resistor as the poly
outside the body marker, grown 0.08 um into the body. A 0.5 um body therefore reads as 0.34 um
long and 0.35 um wide, and the width rule takes the smaller side. Magic's extraction adds the
0.16 um back, so LVS sees 0.5. We checked the kit's own cell: Magic's res_high_po_0p35 generator
at its smallest length, L = 0.5, passes in its own .mag and fails once written to GDS and read
back, the form that signoff judges.

**Fix.** There is none in the drawing alone. LVS allows 1%, so the body may be 0.495 to 0.505 um,
and 0.505 um still fails. The first length that passes is 0.51 um. XRnull went to L = 0.6 um in
circuit/hs_ota.spice, about 0.1 kOhm more in a resistor that its contacts dominate, and the two
slow-branch pieces are 1 um long. hs_ota's DRC then passed in both decks.
