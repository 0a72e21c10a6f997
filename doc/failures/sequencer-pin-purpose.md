# hs_sequencer: signal ports open in the first LVS of the routed block

**Case.** The first match of the routed sequencer against the flow's netlist failed: 345 nets
in the layout against 337 in the schematic, with clk, pd and count0 to count3 missing the gates
of their input buffers.

**Cause.** The flow writes each signal pin as a short rectangle on the metal's pin purpose
(met2, 69/16) at the die edge, and its routed wire stops 0.1 to 0.3 um short of the pin's
label. The pin purpose makes no mask and is not read as metal, so every label sat on nothing
and named a net of its own.

**Fix.** rtl/build_sequencer.py copies every pin shape of the top cell onto the drawing
purpose of its metal (69/20 for met2) as it writes build/layout/hs_sequencer.gds. The layout then
matches with all ten ports. The met4 supply stripes were drawn in full and needed nothing.
