noise: .noise of the phase-1 and phase-2 loops, C2 and the sense capacitance
.include ../circuit/hs_bias.spice
.include ../circuit/hs_ota.spice
.include ../circuit/hs_switches.spice
.include lib/bench_parts.spice
.param phase1=1
.csparam electrode_ff={sensor_electrode_ff}

Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vvr vr_source 0 {vr}
Vvref vref_source 0 dc {vref} ac 1

* STATIC PHASES
Vhigh high 0 {vdd}
Vphase1 phase1_src 0 {vdd*phase1}
Vphase1b phase1b_src 0 {vdd*(1-phase1)}
Xp1 phase1_src p1 vbench bench_driver
Xp1b phase1b_src p1b vbench bench_driver
Xp1e phase1_src p1e vbench bench_driver
Xp1eb phase1b_src p1eb vbench bench_driver
Xp2 phase1b_src p2 vbench bench_driver
Xp2b phase1_src p2b vbench bench_driver
Xp2e phase1b_src p2e vbench bench_driver
Xp2eb phase1_src p2eb vbench bench_driver
Xstrobe high strobe vbench bench_driver

* CIRCUIT
Xcore vdd vbench vr_source vref_source vref 0 high p1 p1b p1e p1eb p2 p2b p2e p2eb sense ota_out vout
+ drive_x drive_r bench_core
Xsensor drive_x drive_r sense bench_sensor dc_ff=0
Xnext vout held strobe vbench bench_sampler

* Zero-volt source at the OTA output drives the loop for the feedback divider.
Vprobe vout ota_out dc 0 ac 0

* DC PATH FOR THE OPERATING POINT
* In phase 2 only C2 ties sense to vout, and the real circuit holds sense by the charge left from phase 1.
* This inductor gives the operating point that charge. It makes no noise and is open above 1 Hz.
Lhold vout sense 1e12

* C2 FIXTURE
* A copy of the switches, in the same phase, measures C2 through its vout switch with sense held at 0.9 V.
Vc2_drive c2_vout 0 dc {vref} ac 0
Vc2_sense c2_sense 0 dc {vref} ac 0
Xc2_switches vdd 0 vr_source vref_source c2_sense c2_vout c2_drive_x c2_drive_r p1 p1b p1e p1eb p2 p2b p2e p2eb hs_switches
Cc2_drive_x c2_drive_x 0 1p
Cc2_drive_r c2_drive_r 0 1p

.control
set num_threads=1
option sparse

* phase 1, S1 closed: noise held on sense
noise v(sense) vvref dec 20 10 10g
setplot noise1
write noise_p1.raw onoise_spectrum

* phase 2: noise at vout
alterparam phase1=0
reset
noise v(vout) vvref dec 20 10 10g
setplot noise3
write noise_p2.raw onoise_spectrum

* phase 2 capacitances at 1 MHz
alter vc2_drive ac = 1
alter vprobe ac = 1
alter vvref ac = 0
ac dec 20 100k 10meg
let c2_farad = mag(i(vc2_sense))/(2*pi*frequency)
let divider = mag(v(sense)/v(vout))
meas ac c2_at_1mhz find c2_farad at=1e6
meas ac beta_at_1mhz find divider at=1e6
let c2 = 1e15*c2_at_1mhz
let csense = c2/beta_at_1mhz
echo "c2_ff = $&c2"
echo "csense_ff = $&csense"
* C_X for the post's kT/C, as simulated
echo "sensor_electrode_ff = $&electrode_ff"
.endc
.end
