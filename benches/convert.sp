convert: output span from dC = -100 fF to +100 fF, whole circuit
.include ../build/hinge_sense_wired.spice
.include lib/bench_parts.spice
* The span is read to 0.1 mV: the default reltol left up to 1.3 mV of numerical error in a sample.
.option reltol=1e-5 vntol=1e-7
.param bias_ext=0

Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vibias ibias_supply vbench 0

* clock: 1 MHz, phase 1 (high) 600 ns
Vclk clk_src 0 PULSE(0 {vdd} 0 1n 1n 599n 1u)
* count = 3; bias_ext set before pd falls
Vpd pd_src 0 PWL(0 {vdd} 0.05u {vdd} 0.051u 0)
Vc0 count_src0 0 {vdd}
Vc1 count_src1 0 {vdd}
Vc2 count_src2 0 0
Vc3 count_src3 0 0
Vext bias_ext_src 0 {bias_ext*vdd}
* dC steps from -100 to +100 fF in phase 1 at 5.2 us
Vdc dc 0 PWL(0 {-full_scale_ff} 5.2u {-full_scale_ff} 5.21u {full_scale_ff})

Xh vdd vbench ibias_supply clk_src pd_src count_src0 count_src1 count_src2 count_src3 bias_ext_src dc
+ held strobe ready pd vout bench_readout

.control
set num_threads=1
save v(held) v(vout) v(strobe) v(ready)
* the samples taken at 5 us and 6 us, the first after the step
tran 2n 6.3u 0 5n
meas tran vo_neg find v(held) at=5.3u
meas tran vo_pos find v(held) at=6.3u
let span = vo_pos - vo_neg
print span
echo "span_v = $&span"
.endc
.end
