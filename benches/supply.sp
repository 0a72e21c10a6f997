supply: vdd, ibias and reference currents at 1 MS/s and in power-down, whole circuit
.include ../build/hinge_sense_wired.spice
.include lib/bench_parts.spice
.param pd_fall=0.35u
.param clock_pulses=100
.param dc_scale=1

Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vibias ibias_supply vbench 0

Vclk clk_src 0 PULSE(0 {vdd} 0 1n 1n 599n 1u {clock_pulses})
Vpd pd_src 0 PWL(0 {vdd} {pd_fall} {vdd} {pd_fall + 1n} 0)
Vc0 count_src0 0 {vdd}
Vc1 count_src1 0 {vdd}
Vc2 count_src2 0 0
Vc3 count_src3 0 0
Vext bias_ext_src 0 0

* dC: full scale alternating each sample up to 7 us, then held at +FS, 0 and -FS for two samples each
* Each step falls in phase 1, 0.2 us after the clock rises, as in the power bench.
Vdc dc 0 PWL(0 {-dc_scale*full_scale_ff}
+ 0.2u {-dc_scale*full_scale_ff} 0.21u {dc_scale*full_scale_ff} 1.2u {dc_scale*full_scale_ff} 1.21u {-dc_scale*full_scale_ff}
+ 2.2u {-dc_scale*full_scale_ff} 2.21u {dc_scale*full_scale_ff} 3.2u {dc_scale*full_scale_ff} 3.21u {-dc_scale*full_scale_ff}
+ 4.2u {-dc_scale*full_scale_ff} 4.21u {dc_scale*full_scale_ff} 5.2u {dc_scale*full_scale_ff} 5.21u {-dc_scale*full_scale_ff}
+ 6.2u {-dc_scale*full_scale_ff} 6.21u {dc_scale*full_scale_ff}
+ 8.2u {dc_scale*full_scale_ff} 8.21u 0
+ 10.2u 0 10.21u {-dc_scale*full_scale_ff})

Xh vdd vbench ibias_supply clk_src pd_src count_src0 count_src1 count_src2 count_src3 bias_ext_src dc
+ held strobe ready pd vout bench_readout

.control
set num_threads=1
save i(Vdd) i(Vibias) v.xh.vvr#branch v.xh.vvref#branch v(ready) v(dc)
* operation: alternating full scale over 5 to 7 us, then one clean period at each held dC
tran 1n 12u 0 5n
write supply_run.raw i(Vdd) i(Vibias) v.xh.vvr#branch v.xh.vvref#branch v(ready) v(dc)

* power-down: three clock periods, then the clock stopped low
* dC is held, since each step moves charge through the macro's pins.
alterparam pd_fall=1
alterparam clock_pulses=3
alterparam dc_scale=0
reset
tran 1n 6u 0 5n
write supply_pd.raw i(Vdd) i(Vibias) v(ready)
.endc
.end
