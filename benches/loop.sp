loop: phase-2 and phase-1 loop gain of the OTA, Tian probe at the OTA output
.include ../circuit/hs_bias.spice
.include ../circuit/hs_ota.spice
.include ../circuit/hs_switches.spice
.include lib/bench_parts.spice
.param phase1=0

Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vvr vr_source 0 {vr}
Vvref vref_source 0 {vref}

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

* DC PATH FOR THE OPERATING POINT
* In phase 2 only C2 ties sense to vout, and the real circuit holds sense by the charge left from phase 1.
* This inductor gives the operating point that charge. At 1 Hz its impedance is far above that of the capacitors.
Lhold vout sense 1e12

* TIAN PROBE
Vprobe vout ota_out dc 0 ac 0
Iprobe 0 ota_out dc 0 ac 0

.control
set num_threads=1
save v(ota_out) v(vout) v(sense) i(vprobe)

* phase 2: voltage then current injection
alter vprobe ac = 1
ac dec 20 1 10g
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 20 1 10g
let voltage_ratio = -ac1.v(ota_out)/ac1.v(vout)
let current_ratio = -1/ac2.i(vprobe) - 1
let loop2 = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
let loop2_db = db(loop2)
let loop2_deg = 180/pi*cph(loop2)
meas ac loop2_cross_hz when loop2_db=0 fall=1
meas ac loop2_cross_phase find loop2_deg at=loop2_cross_hz
let pm2 = 180 + loop2_cross_phase
let ugf2_mhz = loop2_cross_hz/1e6
echo "pm_deg = $&pm2"
echo "ugf2_mhz = $&ugf2_mhz"

* Feedback factor and loop gain at 100 Hz, where the hold inductor and the OTA's pole are both
* negligible, for the model
let divider = mag(ac1.v(sense)/ac1.v(vout))
meas ac beta_100hz find divider at=100
meas ac loop2_db_100hz find loop2_db at=100
echo "beta2 = $&beta_100hz"
echo "loop2_db = $&loop2_db_100hz"

* phase 1: S1 closed, slow Miller capacitor in
alterparam phase1=1
reset
alter vprobe ac = 1
ac dec 20 1 10g
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 20 1 10g
let voltage_ratio = -ac3.v(ota_out)/ac3.v(vout)
let current_ratio = -1/ac4.i(vprobe) - 1
let loop1 = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
let loop1_db = db(loop1)
let loop1_deg = 180/pi*cph(loop1)
meas ac loop1_cross_hz when loop1_db=0 fall=1
meas ac loop1_cross_phase find loop1_deg at=loop1_cross_hz
meas ac loop1_db_1hz find loop1_db at=1
let pm1 = 180 + loop1_cross_phase
let ugf1_mhz = loop1_cross_hz/1e6

echo "pm1_deg = $&pm1"
echo "ugf1_mhz = $&ugf1_mhz"
echo "a0_db = $&loop1_db_1hz"
.endc
.end
