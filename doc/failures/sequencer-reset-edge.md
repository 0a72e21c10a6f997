# hs_sequencer: no reset when pd is high from time zero

**Case.** In the first Icarus run of the RTL, pd was declared with an initial value of 1. With count = 0 and pd falling 10 ns before a falling clock edge, ready rose 1.41 us after pd instead of 0.41 us, and every register read x until the first clock edge after release.

**Cause.** The registers reset on `posedge pd`. The kit's flip-flops reset on the level of RESET_B, but in RTL simulation a signal that starts at 1 has no edge, so the reset branch never ran.

**Fix.** The testbench starts pd unknown and sets it to 1 at time zero, which is an edge. With that, all ten cases (count 0, 1, 2, 3 and 15, pd 10 ns before and after a falling edge) give the expected timing in RTL and on the synthesised netlist, and the outputs are known 10 ns after the start. A reset test of the sequencer must raise pd with an edge in the same way.
