* BENCH PARTS
* Shared by the benches: digital drivers, the sensor and the next stage.

* SENSOR AND FULL SCALE
* The model bench and the figures read these lines, so the sensor is typed here alone.
.param sensor_electrode_ff=1000
.param sensor_parasitic_ff=300
.param full_scale_ff=100

* Digital pin driver: kit buffer on the bench supply vbench
.subckt bench_driver in out vbench
Xbuf in 0 0 vbench vbench out sky130_fd_sc_hd__buf_2
.ends bench_driver

* Sensor half-bridge: C_X and C_R of one electrode +- dC/2, and the parasitic on sense
.subckt bench_sensor drive_x drive_r sense dc_ff=0
Cx drive_x sense {(sensor_electrode_ff + 0.5*dc_ff)*1e-15}
Cr drive_r sense {(sensor_electrode_ff - 0.5*dc_ff)*1e-15}
Cpar sense 0 {sensor_parasitic_ff*1e-15}
.ends bench_sensor

* Moving proof mass: dC in fF follows the voltage on node dc (1 V = 1 fF)
* Each electrode is its own capacitance plus 0.5 fF driven by dc times its voltage, so a step of dC moves the
* charge that a real mass would, at both ends. A B-source current with ddt() stalled ngspice here.
.subckt bench_sensor_moving drive_x drive_r sense dc
Cx drive_x sense {sensor_electrode_ff*1e-15}
Cr drive_r sense {sensor_electrode_ff*1e-15}
Bxs kxs 0 V = v(dc)*v(drive_x, sense) + v(sense)
Bxd kxd 0 V = -v(dc)*v(drive_x, sense) + v(drive_x)
Cxs kxs sense 0.5f
Cxd kxd drive_x 0.5f
Brs krs 0 V = -v(dc)*v(drive_r, sense) + v(sense)
Brd krd 0 V = v(dc)*v(drive_r, sense) + v(drive_r)
Crs krs sense 0.5f
Crd krd drive_r 0.5f
Cpar sense 0 {sensor_parasitic_ff*1e-15}
.ends bench_sensor_moving

* Next stage: kit transmission gate onto 1 pF, closed while strobe is high
.subckt bench_sampler vout held strobe vbench
Xinv strobe 0 0 vbench vbench strobe_b sky130_fd_sc_hd__inv_2
XMn vout strobe held 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp vout strobe_b held vbench sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Chold held 0 1p
.ends bench_sampler

* Chip's 10 uA reference: PMOS mirror on the bench supply
* The output's source is a port, so the deck can count the pin current alone.
.subckt bench_ibias ibias vbench out_supply
Iref ref 0 10u
XMref ref ref vbench vbench sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMout ibias ref out_supply vbench sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bench_ibias

* Whole readout in its bench: drivers, references, sensor and next stage
.subckt bench_readout vdd vbench ibias_supply clk_src pd_src count_src0 count_src1 count_src2
+ count_src3 bias_ext_src dc held strobe ready pd vout
Xclk clk_src clk vbench bench_driver
Xpd pd_src pd vbench bench_driver
Xcount0 count_src0 count0 vbench bench_driver
Xcount1 count_src1 count1 vbench bench_driver
Xcount2 count_src2 count2 vbench bench_driver
Xcount3 count_src3 count3 vbench bench_driver
Xbias_ext bias_ext_src bias_ext vbench bench_driver
Vvr vr_source 0 {vr}
Rvr vr_source vr 1k
Vvref vref_source 0 {vref}
Rvref vref_source vref 1k
Xibias ibias vbench ibias_supply bench_ibias
Xdut vdd 0 clk pd count0 count1 count2 count3 bias_ext ibias vr vref sense drive_x drive_r vout
+ ready strobe hinge_sense
Xsensor drive_x drive_r sense dc bench_sensor_moving
Xnext vout held strobe vbench bench_sampler
.ends bench_readout

* Analog core in its bench: references, bias source, control drivers, bias, OTA and switches
* The phases come from the deck, through hs_phases or static drivers. ota_out and vout are apart
* so that a deck can break the loop there, and are joined otherwise.
.subckt bench_core vdd vbench vr_source vref_source vref pd_src ready_src p1 p1b p1e p1eb p2 p2b
+ p2e p2eb sense ota_out vout drive_x drive_r
Rvr vr_source vr 1k
Rvref vref_source vref 1k
Xibias ibias vbench vbench bench_ibias
Xpd pd_src pd vbench bench_driver
Xready ready_src ready vbench bench_driver
Xext 0 bias_ext vbench bench_driver
Xbias vdd 0 pd bias_ext ibias nbias hs_bias
Xota vdd 0 vref sense ota_out nbias pd p1 p1b ready hs_ota
Xswitches vdd 0 vr vref sense vout drive_x drive_r p1 p1b p1e p1eb p2 p2b p2e p2eb hs_switches
.ends bench_core
