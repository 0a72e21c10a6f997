# Routed sequencer: Magic's licon.8a in the kit's delay buffers

**Case.** The first whole-macro DRC (`signoff run signoff/hinge_sense_macro.toml --only drawn`) passed KLayout but Magic's full rules found 14 licon.8a errors ("poly overlap of poly contact < 0.08um in one direction"), two in each of the seven clkdlybuf4s15_1 cells that the flow's repair steps had placed on the sequencer's ports.

**Cause.** Magic's rule flags two poly contacts in every clkdlybuf4s15_1 of the kit as read from its GDS; we did not find the same in the other cells that the flow placed. The sequencer alone is never checked by DRC, since its configuration is the readout's (kind models), so the macro was the first to see it.

**Fix.** flow/config.mk puts clkdlybuf4s15_1 and _2 on the flow's don't-use list. The repair steps now take clkdlybuf4s25_1, and the macro's DRC is clean in both tools. The slacks are 0.726 ns (slow) and 0.239 ns (fast).
