# Top cell: via3 enclosure

**Case.** The first drawing of the top cell passed LVS and the LEF check but failed DRC: KLayout's via3.4_a and via3.5 (metal 3 must enclose via3 by 0.09 µm on two adjacent edges), Magic's via3.5 and met3.6 (area), 350 places in all.

**Cause.** Every via of the top cell sat in square pads as wide as the wires (0.33 µm), which enclose the cut by 0.065 µm on all four edges. The straps from the ring to the blocks' supply spines ended at the middle of the ring's side, so their cut arrays stood half outside the metal 3.

**Fix.** Pads are 0.4 µm square, and layout/macro.py spaces the horizontal wires by the pad's width. Each strap's metal 3 covers the whole width of the ring's side. DRC is clean in both tools.
