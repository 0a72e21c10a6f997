# Convert and INL benches: numerical noise at the default reltol

**Case.** Two clean-clone CI runs whose netlists differed only by 0.02 fF of top-level wiring on strobe and bias_ext gave function_tt = 0.90429 and 0.90302 V, and inl at tt 0.546 and 0.766 mV. In the convert bench the sample at 4.3 µs agreed to 1 µV between the two, the one at 5.3 µs (vo_neg) differed by 1.27 mV (0.44652 and 0.44779 V), and the one at 6.3 µs by 2 µV.

**Cause.** The same decks with signoff's own start-up file and reltol = 1e-5 gave vo_neg = 0.447366 and 0.447367 V, so the 1.3 mV was the simulator's, at the project's default reltol of 1e-4, as the settle, offset and wake benches had shown before (wake-numerical-noise.md). It had gone unseen because the figures were repeated run after run on the same netlist.

**Fix.** The convert and inl benches run at reltol = 1e-5 and vntol = 1e-7, like the other benches that read a sample to better than a millivolt. At tt on the drawn macro they read span 0.9043 V and INL 0.520 mV (`signoff sim signoff/hinge_sense.toml convert inl --corner tt`). The inl run takes about 330 s at tt.
