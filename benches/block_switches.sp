block_switches: off-state current into sense in phase 2, over the output range
.include ../circuit/hs_switches.spice
.include lib/bench_parts.spice
.param vout_dc=0.9

Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vvr vr_source 0 {vr}
Rvr vr_source vr 1k
Vvref vref_source 0 {vref}
Rvref vref_source vref 1k
Vhigh high 0 {vdd}

* PHASE 2, STATIC
Xp1 0 p1 vbench bench_driver
Xp1b high p1b vbench bench_driver
Xp1e 0 p1e vbench bench_driver
Xp1eb high p1eb vbench bench_driver
Xp2 high p2 vbench bench_driver
Xp2b 0 p2b vbench bench_driver
Xp2e high p2e vbench bench_driver
Xp2eb 0 p2eb vbench bench_driver
Xstrobe high strobe vbench bench_driver

* CIRCUIT
* sense is held at vref by a source whose current is the figure, as the OTA holds it in phase 2.
Xswitches vdd 0 vr vref sense vout drive_x drive_r p1 p1b p1e p1eb p2 p2b p2e p2eb hs_switches
Xsensor drive_x drive_r sense bench_sensor dc_ff=0
Xnext vout held strobe vbench bench_sampler
Vsense sense 0 {vref}
Vvout vout 0 {vout_dc}

.control
set num_threads=1
dc vvout 0.35 1.5 0.05
let leak_pa = 1e12 * i(vsense)
meas dc leak_max_pa max leak_pa
meas dc leak_min_pa min leak_pa
let worst = vecmax(abs(leak_pa))
echo "leak_pa = $&worst"
.endc
.end
