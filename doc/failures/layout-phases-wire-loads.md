# hs_phases: wiring on the delay nodes

**Case.** The first drawing of hs_phases passed DRC and LVS, but on its extraction the phases
bench of signoff/hs_phases.toml gave a non-overlap gap of 18.1 ns at ss_hot, against 12.2 ns on
the schematic, so phase_gap_max (15 ns) would have failed. The gap grew by 40 to 50% at every
corner.

**Cause.** Every net ran on its own spine at the block's left, and a net that joins drains to
gates had tracks in all four channels of its chain's two rows. Magic gave the delay nodes 21 fF
(early cell) and 26 fF (late cell) of wiring, the chain nets between the cells 19 to 33 fF
each, and the two inverter outputs of every delay cell (early and early_b, late and late_b) ran
side by side over the whole row.

**Fix.** We changed the drawing first:

- Nets inside a chain get a spine over the rows at their leftmost pin, so their tracks span
  their own cells only. The gap at ss_hot fell to 16.2 ns.
- In each row, first metal over the gate contacts joins a delay node's drain to its capacitor
  and restoring inverter, and the node leaves the row only on the side that faces the other
  row. The delay nodes then carry 8 and 6.5 fF, and the gap at ss_hot was 15.4 ns.

The rest is wiring that the row structure needs, and it still left the longest gap at 15.7 ns.
Dropping the wiring of one group of nets at a time from the extraction showed the delay nodes
to matter most: their 29 fF still moved the gap at tt by 1.1 ns, and the 24 fF of the two
start nets by 0.5 ns. We therefore reduced the MOS capacitors of the two early delay cells from W = 3 to W = 2.2 um in
circuit/hs_phases.spice (sizing/size_phases.py follows), so that the drawn block's delays match
those that the schematic had at W = 3. The late cells keep W = 1, so the early-to-late delay
keeps the margin that its wiring adds. The phases rows of signoff/hinge_sense.toml, before on
the schematic (W = 3) and after on the extraction (W = 2.2), with the OTA and switches extracted
in both:

| Corner | Gap (ns) | Longest gap (ns) | p1e ahead of p1 (ns) | Strobe lead (ns) |
|---|---|---|---|---|
| tt | 7.93 / 8.20 | 8.35 / 8.36 | 2.32 / 2.74 | 5.03 / 4.70 |
| ss_cold | 9.75 / 10.37 | 10.23 / 10.50 | 3.56 / 4.33 | 7.89 / 7.45 |
| ss_hot | 12.61 / 12.99 | 13.25 / 13.23 | 3.30 / 3.94 | 7.12 / 6.71 |
| ff_hot | 7.46 / 7.38 | 7.74 / 7.50 | 1.86 / 2.16 | 3.92 / 3.62 |
| ff_hot_1v62 | 9.52 / 9.68 | 9.98 / 9.91 | 2.77 / 3.25 | 5.84 / 5.43 |
