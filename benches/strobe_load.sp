strobe_load: strobe lead and edge times with a capacitor on strobe beside the next stage
.include ../circuit/hs_bias.spice
.include ../circuit/hs_ota.spice
.include ../circuit/hs_switches.spice
.include ../circuit/hs_phases.spice
.include ../build/hinge_sense_wired.spice
.include lib/bench_parts.spice
.param strobe_load_pf=0

Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vvr vr_source 0 {vr}
Vvref vref_source 0 {vref}
Vhigh high 0 {vdd}

* phase_req: phase 1 from the operating point, then one 400 ns phase 2 and the return to phase 1
Vreq req_src 0 PULSE({vdd} 0 0.1u 1n 1n 399n 1u)
Xreq req_src phase_req vbench bench_driver

Xcore vdd vbench vr_source vref_source vref 0 high p1 p1b p1e p1eb p2 p2b p2e p2eb sense vout vout
+ drive_x drive_r bench_core
Xphases vdd 0 phase_req p1 p1b p1e p1eb p2 p2b p2e p2eb strobe hs_phases
Xphase_wiring p1 p1b p1e p1eb p2 p2b p2e p2eb 0 hinge_sense_phase_wiring
Xsensor drive_x drive_r sense bench_sensor dc_ff=0
Xnext vout held strobe vbench bench_sampler
Cload strobe 0 {strobe_load_pf*1p}
.csparam half={vdd/2}
.csparam low={0.1*vdd}
.csparam high={0.9*vdd}

.control
set num_threads=1
save v(p2) v(p2b) v(p2e) v(p2eb) v(strobe)
tran 0.1n 0.6u 0 1n
* strobe rises in phase 2 from 0.1 us and falls ahead of phase 1 at 0.5 us
meas tran strobe_low_up when v(strobe)=low rise=1
meas tran strobe_high_up when v(strobe)=high rise=1
meas tran strobe_high_down when v(strobe)=high fall=1
meas tran strobe_low_down when v(strobe)=low fall=1
meas tran strobe_off when v(strobe)=half fall=1
meas tran p2e_off when v(p2e)=half fall=1
meas tran p2eb_off when v(p2eb)=half rise=1
meas tran p2_off when v(p2)=half fall=1
meas tran p2b_off when v(p2b)=half rise=1
let lead = 1e9 * (min(min(p2_off, p2b_off), min(p2e_off, p2eb_off)) - strobe_off)
let rise = 1e9 * (strobe_high_up - strobe_low_up)
let fall = 1e9 * (strobe_low_down - strobe_high_down)
echo "strobe_lead_ns = $&lead"
echo "strobe_rise_ns = $&rise"
echo "strobe_fall_ns = $&fall"
.endc
.end
