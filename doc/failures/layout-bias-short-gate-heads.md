# hs_bias: short gates of different nets side by side

**Case.** The first drawing of hs_bias failed poly.2 (0.21 um) and li.3 (0.17 um) in both decks,
21 markers in KLayout's and 27 in Magic's. All of them were on the power-down switches, where
XMoffp1, XMoffp2, XMextoff1 and XMextoff2 shared one diffusion with their gates on pdb,
bias_extb, bias_ext and pdb, and the NMOS switches of the pull-downs shared another with single
fingers on bias_ext, pd and bias_ext.

**Cause.** Row.fet widens the poly head of a gate to 0.33 um where its fingers span less, so
that a contact fits. A single finger of L = 0.15 um beside a finger of another net, 0.44 um
away, then has its head and its li strip 0.11 um from the next one.

**Fix.** Fingers on the same gate net now stand side by side, so that one head spans both:
XMiboff beside XMoffn1 on pd, XMoffn2 beside XMsoff2 on bias_ext, XMsoff1 beside XMoutoff on pd,
and XMoffp1 beside XMextoff2 on pdb. XMoffp2 and XMextoff1, whose gates have no partner, have
a diffusion each. Both decks then passed.
