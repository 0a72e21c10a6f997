# Sequencer: power-down current of the hold-fix delay gates at ss_hot

**Case.** Once the routed sequencer's netlist replaced the synthesised one, pd_current read 0.22 to
0.40 µA at four corners and 1.23 µA at ss_hot, against 2 µA, where it had been 0.02 to 0.16 µA.
With the clock stopped the macro took 1.02 µA at ss_hot and 36.8 nA at ss_cold.

**Cause.** The flow's hold repair put two sky130_fd_sc_hd__dlygate4sd3_1 cells on pd and on the
buffered pd behind it. Each holds a pfet_01v8_hvt of W = 0.42, L = 0.5 µm, and the kit's ss model
of that device, switched off with 1.62 V across it, leaks 18 nA at −40 C and 521 nA at 105 C
(2.4 pA at tt, 5 pA at ff_hot). Splitting vdd by block put 36.4 of the 36.8 nA at ss_cold in those
two gates, and most of the 1.2 µA at ss_hot.

**Fix.** dlygate4sd3_1 is on the flow's don't-use list. The repair now uses clkdlybuf4s50_1 for the
same hold buffers (three of them), and `signoff sim signoff/hinge_sense.toml pd --corner
ss_hot,ss_cold` reads 0.210 and 0.195 µA. The hold slacks moved from 0.726 and 0.239 ns to 0.575
and 0.196 ns (seqflow), and the macro's configuration (DRC in both tools, LVS, LEF, extraction
and convert at five corners) passed on the new block.
