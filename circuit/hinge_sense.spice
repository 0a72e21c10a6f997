* hinge-sense top level

.include hs_bias.spice
.include hs_ota.spice
.include hs_switches.spice
.include hs_phases.spice
.include ../build/hs_sequencer.spice

.subckt hinge_sense vdd vss clk pd count0 count1 count2 count3 bias_ext ibias vr vref sense
+ drive_x drive_r vout ready strobe

* SEQUENCER AND PHASES
Xsequencer clk pd count0 count1 count2 count3 phase_req ready vdd vss hs_sequencer
Xphases vdd vss phase_req p1 p1b p1e p1eb p2 p2b p2e p2eb strobe hs_phases

* ANALOG CORE
Xbias vdd vss pd bias_ext ibias nbias hs_bias
Xota vdd vss vref sense vout nbias pd p1 p1b ready hs_ota
Xswitches vdd vss vr vref sense vout drive_x drive_r p1 p1b p1e p1eb p2 p2b p2e p2eb hs_switches
.ends hinge_sense
