open_loop: DC transfer of the OTA in phase 2, sense swept about vref, vout against the input
.include ../circuit/hs_bias.spice
.include ../circuit/hs_ota.spice
.include ../circuit/hs_switches.spice
.include lib/bench_parts.spice
* The sweep sets the input exactly, so the output's tolerance enters divided by the gain.
.option reltol=1e-5 vntol=1e-7
.csparam reference={vref}

Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vvr vr_source 0 {vr}
Vvref vref_source 0 {vref}

* STATIC PHASES, PHASE 2
Vhigh high 0 {vdd}
Vlow low 0 0
Xp1 low p1 vbench bench_driver
Xp1b high p1b vbench bench_driver
Xp1e low p1e vbench bench_driver
Xp1eb high p1eb vbench bench_driver
Xp2 high p2 vbench bench_driver
Xp2b low p2b vbench bench_driver
Xp2e high p2e vbench bench_driver
Xp2eb low p2eb vbench bench_driver
Xstrobe high strobe vbench bench_driver

* CIRCUIT
* sense is forced, so the sweep sets the OTA's input and the loop is open at DC.
Xcore vdd vbench vr_source vref_source vref 0 high p1 p1b p1e p1eb p2 p2b p2e p2eb sense vout vout
+ drive_x drive_r bench_core
Xsensor drive_x drive_r sense bench_sensor dc_ff=0
Xnext vout held strobe vbench bench_sampler
Vsense sense 0 {vref}

.control
set num_threads=1
save v(vout) v(sense)

* COARSE SWEEPS
* 20 mV either side holds the OTA's input offset at every corner. Each sweep narrows the window
* to the input that moves vout 0.6 V either side of vref.
let top = reference + 0.6
let bottom = reference - 0.6
let low = reference - 20m
let high = reference + 20m
dc vsense $&low $&high 400u
meas dc coarse_middle when v(vout)=reference
let low = coarse_middle - 400u
let high = coarse_middle + 400u
dc vsense $&low $&high 8u
meas dc sense_top when v(vout)=top
meas dc sense_bottom when v(vout)=bottom

* FINE SWEEP
let step = (sense_bottom - sense_top)/100
dc vsense $&sense_top $&sense_bottom $&step
write open_loop.raw v(vout) v(sense)
.endc
.end
