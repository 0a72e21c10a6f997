settle: phase-2 step error against a 4 us phase 2, dC = +100 and -100 fF
.include ../circuit/hs_bias.spice
.include ../circuit/hs_ota.spice
.include ../circuit/hs_switches.spice
.include ../circuit/hs_phases.spice
.include lib/bench_parts.spice
.param clock_mhz=1
.param dc_ff=100
* The error sought is 0.45 mV in 0.9 V: the default reltol leaves 0.1 mV of numerical noise.
.option reltol=1e-5 vntol=1e-7

Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vvr vr_source 0 {vr}
Vvref vref_source 0 {vref}
Vhigh high 0 {vdd}

* PHASE REQUEST
* 2 us of phase 1 for the bias and OTA, three normal periods, then a 4 us phase 2.
* Phase 2 lasts 0.4 and phase 1 0.6 of a period.
Vreq req_source 0 PWL(0 {vdd}
+ {2u} {vdd} {2u+1n} 0 {2u+0.4u/clock_mhz} 0 {2u+0.4u/clock_mhz+1n} {vdd}
+ {2u+1u/clock_mhz} {vdd} {2u+1u/clock_mhz+1n} 0 {2u+1.4u/clock_mhz} 0 {2u+1.4u/clock_mhz+1n} {vdd}
+ {2u+2u/clock_mhz} {vdd} {2u+2u/clock_mhz+1n} 0 {2u+2.4u/clock_mhz} 0 {2u+2.4u/clock_mhz+1n} {vdd}
+ {2u+3u/clock_mhz} {vdd} {2u+3u/clock_mhz+1n} 0 {6u+3u/clock_mhz} 0 {6u+3u/clock_mhz+1n} {vdd})
Xreq req_source phase_req vbench bench_driver

* READOUT
Xcore vdd vbench vr_source vref_source vref 0 high p1 p1b p1e p1eb p2 p2b p2e p2eb sense vout vout
+ drive_x drive_r bench_core
Xphases vdd 0 phase_req p1 p1b p1e p1eb p2 p2b p2e p2eb strobe hs_phases
Xsensor drive_x drive_r sense bench_sensor dc_ff={dc_ff}
Xnext vout held strobe vbench bench_sampler
.csparam stop={6.1u+3u/clock_mhz}

.control
set num_threads=1
save v(vout) v(held) v(strobe) v(phase_req)
tran 0.1n $&stop 0 0.5n
write settle_pos.raw v(vout) v(held) v(strobe) v(phase_req)
alterparam dc_ff=-100
reset
tran 0.1n $&stop 0 0.5n
write settle_neg.raw v(vout) v(held) v(strobe) v(phase_req)
.endc
.end
