vout_load: phase-2 step error against a 4 us phase 2 with a capacitor on vout beside the next stage
.include ../circuit/hs_bias.spice
.include ../circuit/hs_ota.spice
.include ../circuit/hs_switches.spice
.include ../circuit/hs_phases.spice
.include ../build/hinge_sense_wired.spice
.include lib/bench_parts.spice
.param clock_mhz=1
.param period={1u/clock_mhz}
.param vout_load_pf=0
.param polarity=1
.param dc_ff={polarity*full_scale_ff}
.param history=1
* The error sought is 0.45 mV in 0.9 V: the default reltol leaves 0.1 mV of numerical noise.
.option reltol=1e-5 vntol=1e-7

Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vvr vr_source 0 {vr}
Vvref vref_source 0 {vref}
Vhigh high 0 {vdd}

* PHASE REQUEST
* 1 us of phase 1 from the operating point, history normal periods, then a 4 us phase 2
Vreq_periods req_periods 0 PULSE({vdd} 0 1u 1n 1n {0.4*period-1n} {period} {history})
Vreq_long req_source req_periods PWL(0 0 {1u+history*period} 0 {1u+history*period+1n} {-vdd}
+ {5u+history*period} {-vdd} {5u+history*period+1n} 0)
Xreq req_source phase_req vbench bench_driver

* READOUT AND LOADS
Xcore vdd vbench vr_source vref_source vref 0 high p1 p1b p1e p1eb p2 p2b p2e p2eb sense vout vout
+ drive_x drive_r bench_core
Xphases vdd 0 phase_req p1 p1b p1e p1eb p2 p2b p2e p2eb strobe hs_phases
Xphase_wiring p1 p1b p1e p1eb p2 p2b p2e p2eb 0 hinge_sense_phase_wiring
Vdc dc 0 {dc_ff}
Xsensor drive_x drive_r sense dc bench_sensor_moving
Xnext vout held strobe vbench bench_sampler
Cload vout 0 {vout_load_pf*1p}
.csparam stop={5.1u+history*period}

* The settle bench's script reads these files, and skips its memory run on memory_run = 0.
.control
set num_threads=1
echo "memory_run = 0"
save v(vout) v(held) v(strobe) v(phase_req)
tran 0.1n $&stop 0 1n
write settle_pos.raw v(vout) v(held) v(strobe) v(phase_req)
alterparam polarity=-1
reset
tran 0.1n $&stop 0 1n
write settle_neg.raw v(vout) v(held) v(strobe) v(phase_req)
.endc
.end
