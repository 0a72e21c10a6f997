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

* WIRE LOADS
* Estimates for met1/met2 at about 0.1 fF per um, lengths from the planned floorplan.
Cwire_sense sense vss 6f        $ 60 um, switches to OTA input
Cwire_vout vout vss 8f          $ 80 um, OTA output to C2 switch and pin
Cwire_vref vref vss 6f          $ 60 um, pin to OTA and C2 vref switch
Cwire_nbias nbias vss 10f       $ 100 um, bias to OTA
Cwire_phase_req phase_req vss 5f  $ 50 um, sequencer to phases
Cwire_p1 p1 vss 10f             $ 100 um each, phases to switches and OTA
Cwire_p1b p1b vss 10f
Cwire_p1e p1e vss 10f
Cwire_p1eb p1eb vss 10f
Cwire_p2 p2 vss 10f
Cwire_p2b p2b vss 10f
Cwire_p2e p2e vss 10f
Cwire_p2eb p2eb vss 10f
Cwire_strobe strobe vss 5f      $ 50 um to the pin
Cwire_pd pd vss 10f             $ 100 um, pin to sequencer, bias and OTA
Cwire_ready ready vss 8f        $ 80 um, sequencer to OTA and pin
.ends hinge_sense
