# hs_sequencer: unknown outputs when pd falls before the clock has run

**Case.** The reset test of seqbench starts every register unknown. With clk held low from time
zero, pd unknown and then high, and pd falling at 3.5 µs before the clock first rises at 4 µs, the
Yosys netlist on the kit's Verilog models reads X on ready from 4.0 µs and on phase_req from
4.6 µs to the end of the run (204 samples). The RTL is clean in the same case, and so is the
netlist when the clock runs, or starts, while pd is still high.

**Cause.** The falling-edge clock gate (sky130_fd_sc_hd__dlclkp_1 on the inverted clock) is
transparent only while its clock input is low. With clk low that input is high, so its latch has
never been open and its output is X. When pd falls, the kit's flop model with an X clock sets the
first synchroniser stage to X as its reset lifts, and the first rising edge loads that X into the
hold counter. In silicon a clock pin that does not move cannot clock the flop, so we read this as
the cell model's pessimism, not as a fault of the circuit.

**Fix.** None in the design. The case stays in the reset test as a listed miss, printed as
unknown_outputs_late_clock and kept out of unknown_outputs (row logic_reset), and the datasheet
recommends running clk while pd is high, as the power-down row assumes.
