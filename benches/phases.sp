phases: non-overlap gaps, early-to-late delay and strobe lead, loaded by the switches and OTA
.include ../circuit/hs_bias.spice
.include ../circuit/hs_ota.spice
.include ../circuit/hs_switches.spice
.include ../circuit/hs_phases.spice
.include ../build/hinge_sense_wired.spice
.include lib/bench_parts.spice

Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vvr vr_source 0 {vr}
Vvref vref_source 0 {vref}
Vhigh high 0 {vdd}

* phase_req: phase 1 from the operating point, then one 400 ns phase 2 and the return to phase 1
* The operating point is a settled phase 1, so the first period's edges are those of later periods.
Vreq req_src 0 PULSE({vdd} 0 0.1u 1n 1n 399n 1u)
Xreq req_src phase_req vbench bench_driver

Xcore vdd vbench vr_source vref_source vref 0 high p1 p1b p1e p1eb p2 p2b p2e p2eb sense vout vout
+ drive_x drive_r bench_core
Xphases vdd 0 phase_req p1 p1b p1e p1eb p2 p2b p2e p2eb strobe hs_phases
Xphase_wiring p1 p1b p1e p1eb p2 p2b p2e p2eb 0 hinge_sense_phase_wiring
Xsensor drive_x drive_r sense bench_sensor dc_ff=0
Xnext vout held strobe vbench bench_sampler
.csparam half={vdd/2}

.control
set num_threads=1
save v(phase_req) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(p2e) v(p2eb) v(strobe)
* Steps of up to 1 ns between edges, which take their own shorter steps
tran 0.1n 0.6u 0 1n
* phase 2 from 0.1 us, phase 1 from 0.5 us
meas tran p1e_off when v(p1e)=half fall=1
meas tran p1eb_off when v(p1eb)=half rise=1
meas tran p1_off when v(p1)=half fall=1
meas tran p1b_off when v(p1b)=half rise=1
meas tran p2e_on when v(p2e)=half rise=1
meas tran p2eb_on when v(p2eb)=half fall=1
meas tran p2_on when v(p2)=half rise=1
meas tran p2b_on when v(p2b)=half fall=1
meas tran strobe_off when v(strobe)=half fall=1
meas tran p2e_off when v(p2e)=half fall=1
meas tran p2eb_off when v(p2eb)=half rise=1
meas tran p2_off when v(p2)=half fall=1
meas tran p2b_off when v(p2b)=half rise=1
meas tran p1e_on when v(p1e)=half rise=1
meas tran p1eb_on when v(p1eb)=half fall=1
meas tran p1_on when v(p1)=half rise=1
meas tran p1b_on when v(p1b)=half fall=1
* a switch is open once both gates have crossed, closed once either has
let phase1_open = max(max(p1_off, p1b_off), max(p1e_off, p1eb_off))
let phase2_close = min(min(p2_on, p2b_on), min(p2e_on, p2eb_on))
let phase2_open = max(max(p2_off, p2b_off), max(p2e_off, p2eb_off))
let phase1_close = min(min(p1_on, p1b_on), min(p1e_on, p1eb_on))
let gap_into2 = 1e9 * (phase2_close - phase1_open)
let gap_into1 = 1e9 * (phase1_close - phase2_open)
let gap = min(gap_into2, gap_into1)
let gap_max = max(gap_into2, gap_into1)
let early = 1e9 * (min(p1_off, p1b_off) - max(p1e_off, p1eb_off))
let lead = 1e9 * (min(min(p2_off, p2b_off), min(p2e_off, p2eb_off)) - strobe_off)
echo "gap_ns = $&gap"
echo "gap_max_ns = $&gap_max"
echo "early_ns = $&early"
echo "strobe_lead_ns = $&lead"
.endc
.end
