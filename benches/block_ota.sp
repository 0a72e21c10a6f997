block_ota: phase-2 loop gain of the OTA alone in its feedback network, Tian probe at the output
.include ../circuit/hs_ota.spice
.include lib/bench_parts.spice

Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vinp inp_source 0 {vref}
Rinp inp_source inp 1k

* BIAS
Ibias vbench nbias 10u
XMbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* STATIC PHASES, PHASE 2
Vlow low 0 0
Vhigh high 0 {vdd}
Xpd low pd vbench bench_driver
Xready high ready vbench bench_driver
Xp1 low p1 vbench bench_driver
Xp1b high p1b vbench bench_driver

* OTA AND ITS PHASE-2 NETWORK
* inn carries the sensor's 2.3 pF and about 30 fF of the switches; vout the next stage's 1 pF.
Xota vdd 0 inp inn ota_out nbias pd p1 p1b ready hs_ota
C2 vout inn 200f
Csensor inn 0 2.3p
Cswitches inn 0 30f
Cnext vout 0 1p

* DC PATH FOR THE OPERATING POINT
* In phase 2 only C2 ties inn to vout; at 1 Hz this inductor is far above the capacitors.
Lhold vout inn 1e12

* TIAN PROBE
Vprobe vout ota_out dc 0 ac 0
Iprobe 0 ota_out dc 0 ac 0

.control
set num_threads=1
save v(ota_out) v(vout) i(vprobe)
alter vprobe ac = 1
ac dec 20 1 10g
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 20 1 10g
let voltage_ratio = -ac1.v(ota_out)/ac1.v(vout)
let current_ratio = -1/ac2.i(vprobe) - 1
let loop = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac cross_hz when loop_db=0 fall=1
meas ac cross_phase find loop_deg at=cross_hz
meas ac gain_1hz find loop_db at=1
let pm = 180 + cross_phase
let ugf_mhz = cross_hz/1e6
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugf_mhz"
echo "loop_gain_db = $&gain_1hz"
.endc
.end
