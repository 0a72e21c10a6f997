settle: phase-2 step error against a 4 us phase 2, dC = +100 and -100 fF, and memory of earlier samples
.include ../circuit/hs_bias.spice
.include ../circuit/hs_ota.spice
.include ../circuit/hs_switches.spice
.include ../circuit/hs_phases.spice
.include ../build/hinge_sense_wired.spice
.include lib/bench_parts.spice
.param clock_mhz=1
.param period={1u/clock_mhz}
.param polarity=1
.param history_polarity=1
.param dc_ff={polarity*full_scale_ff}
.param dc_history={history_polarity*full_scale_ff}
* The model bench needs only the two steps: it skips the memory run and takes one normal period.
.param memory_run=1
.param history=9
.csparam memory_run={memory_run}
* The error sought is 0.45 mV in 0.9 V: the default reltol leaves 0.1 mV of numerical noise.
.option reltol=1e-5 vntol=1e-7

Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vvr vr_source 0 {vr}
Vvref vref_source 0 {vref}
Vhigh high 0 {vdd}

* PHASE REQUEST
* 1 us of phase 1 from the operating point, history normal periods, then a 4 us phase 2.
* Phase 2 lasts 0.4 and phase 1 0.6 of a period.
Vreq_periods req_periods 0 PULSE({vdd} 0 1u 1n 1n {0.4*period-1n} {period} {history})
Vreq_long req_source req_periods PWL(0 0 {1u+history*period} 0 {1u+history*period+1n} {-vdd}
+ {5u+history*period} {-vdd} {5u+history*period+1n} 0)
Xreq req_source phase_req vbench bench_driver

* READOUT
Xcore vdd vbench vr_source vref_source vref 0 high p1 p1b p1e p1eb p2 p2b p2e p2eb sense vout vout
+ drive_x drive_r bench_core
Xphases vdd 0 phase_req p1 p1b p1e p1eb p2 p2b p2e p2eb strobe hs_phases
Xphase_wiring p1 p1b p1e p1eb p2 p2b p2e p2eb 0 hinge_sense_phase_wiring
* dC (1 V = 1 fF) holds dc_history for history - 1 samples and moves to dc_ff 0.3 us before S1
* opens for the last normal one, the sample that is measured: at 2 MS/s that is the start of its
* phase 1
Vdc dc 0 PWL(0 {dc_history} {1u+(history-1)*period-0.3u} {dc_history}
+ {1u+(history-1)*period-0.3u+10n} {dc_ff})
Xsensor drive_x drive_r sense dc bench_sensor_moving
Xnext vout held strobe vbench bench_sampler
.csparam stop={5.1u+history*period}
* The negative step reads no memory: four normal periods serve it.
.csparam history_neg={min(4, history)}
.csparam history_all={history}
* The memory run stops once its last normal sample is taken.
.csparam stop_memory={1.1u+(history-0.6)*period}

.control
set num_threads=1
* reset evaluates the csparams again, stop included, so the number of periods is kept aside
set periods = $&history_all
save v(vout) v(held) v(strobe) v(phase_req)
tran 0.1n $&stop 0 1n
write settle_pos.raw v(vout) v(held) v(strobe) v(phase_req)
alterparam polarity=-1
alterparam history_polarity=-1
alterparam history=$&history_neg
reset
tran 0.1n $&stop 0 1n
write settle_neg.raw v(vout) v(held) v(strobe) v(phase_req)

* +100 fF after eight samples at -100 fF, against settle_pos
echo "memory_run = $&memory_run"
if memory_run
alterparam polarity=1
alterparam history=$periods
reset
tran 0.1n $&stop_memory 0 1n
write settle_memory.raw v(vout) v(held) v(strobe) v(phase_req)
end
.endc
.end
