offset: output at dC = 0 less the vref pin, one mismatch sample a run
.include ../circuit/hs_bias.spice
.include ../circuit/hs_ota.spice
.include ../circuit/hs_switches.spice
.include ../circuit/hs_phases.spice
.include lib/bench_parts.spice
* The offset is read to 0.1 mV: the default reltol leaves about that much numerical noise.
.option reltol=1e-5 vntol=1e-7

Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vvr vr_source 0 {vr}
Vvref vref_source 0 {vref}
Vhigh high 0 {vdd}

* PHASE REQUEST
* 1 us of phase 1 from the operating point, then 1 MHz with phase 2 (low) 400 ns
Vreq req_source 0 PULSE({vdd} 0 1u 1n 1n 399n 1u)
Xreq req_source phase_req vbench bench_driver

* READOUT
Xcore vdd vbench vr_source vref_source vref 0 high p1 p1b p1e p1eb p2 p2b p2e p2eb sense vout vout
+ drive_x drive_r bench_core
Xphases vdd 0 phase_req p1 p1b p1e p1eb p2 p2b p2e p2eb strobe hs_phases
Xsensor drive_x drive_r sense bench_sensor dc_ff=0
Xnext vout held strobe vbench bench_sampler
.csparam half={vdd/2}

.control
set num_threads=1
save v(held) v(strobe) v(vref)
tran 0.1n 3.5u 0 0.5n
* third sample, 20 ns after strobe falls at about 3.4 us
meas tran strobe_end when v(strobe)=half fall=3
let instant = strobe_end + 20n
meas tran held_sample find v(held) at=$&instant
meas tran vref_pin find v(vref) at=$&strobe_end
let offset = 1000 * (held_sample - vref_pin)
echo "vo_offset_mv = $&offset"
.endc
.end
