# hs_ota: contacts under the vss plane still couple to the slow plates

**Case.** The first drawing with the slow plates over the filtered rows, and a vss sheet of metal 2
between them over those rows only, extracted 1.30 fF from vout to nbias_quiet and 2.09 fF from
vout to nbias_sink (`signoff run signoff/hs_ota.toml`, build/signoff/hs_ota/netlists/hs_ota.spice),
against 0.5 fF allowed for all switched and output nets together. With the sheet grown 6 um past
the fences and around the tracks of other nets, vout still coupled 0.50 and 0.90 fF. Splitting
the nets in copies of the layout put about 0.3 fF of it on the gate of each of the three filter
capacitors, which lie wholly under the sheet.

**Cause.** Magic shields plain poly, li and metal under a metal-2 sheet completely, but not a
contact cut. On small test cells extracted with the kit's magicrc, one licon on poly under a
full metal-2 sheet gave 4.2 aF to the metal-3 plate above it, and the 2 um head contact of a
res_high_po_0p35 gave 59 aF. Each filter capacitor's gate strip carried about 117 poly contacts.

**Fix.** A filtered gate has poly contacts only under its metal contacts, two cuts each. Its strip
of li and poly still joins the fingers, and the gate of a filter capacitor carries no current.
The two sums then came to 0.78 and 0.85 fF, and what remained was the coupling to the rows next
to the filtered ones (doc/failures/layout-plane-neighbours.md).
