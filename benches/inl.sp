inl: transfer over 11 values of dC stepped in phase 1, whole circuit
.include ../build/hinge_sense_wired.spice
.include lib/bench_parts.spice
* The INL is read to 0.1 mV: the default reltol left up to 1.3 mV of numerical error in a sample.
.option reltol=1e-5 vntol=1e-7

Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vibias ibias_supply vbench 0

Vclk clk_src 0 PULSE(0 {vdd} 0 1n 1n 599n 1u)
* count = 1, which holds phase 1 as 3 does: ready rises at 3 us, and the run samples from 4 us on
Vpd pd_src 0 PWL(0 {vdd} 0.2u {vdd} 0.201u 0)
Vc0 count_src0 0 {vdd}
Vc1 count_src1 0 0
Vc2 count_src2 0 0
Vc3 count_src3 0 0
Vext bias_ext_src 0 0
* dC (1 V = 1 fF) steps by a tenth of full scale at 3.2 us + k us, in phase 1; sampled at 4 us + k us
Vdc dc 0 PWL(0 {-full_scale_ff} 3.2u {-full_scale_ff} 3.21u {-full_scale_ff}
+ 4.2u {-full_scale_ff} 4.21u {-0.8*full_scale_ff} 5.2u {-0.8*full_scale_ff}
+ 5.21u {-0.6*full_scale_ff} 6.2u {-0.6*full_scale_ff} 6.21u {-0.4*full_scale_ff}
+ 7.2u {-0.4*full_scale_ff} 7.21u {-0.2*full_scale_ff} 8.2u {-0.2*full_scale_ff} 8.21u 0 9.2u 0
+ 9.21u {0.2*full_scale_ff} 10.2u {0.2*full_scale_ff} 10.21u {0.4*full_scale_ff}
+ 11.2u {0.4*full_scale_ff} 11.21u {0.6*full_scale_ff} 12.2u {0.6*full_scale_ff}
+ 12.21u {0.8*full_scale_ff} 13.2u {0.8*full_scale_ff} 13.21u {full_scale_ff})

Xh vdd vbench ibias_supply clk_src pd_src count_src0 count_src1 count_src2 count_src3 bias_ext_src dc
+ held strobe ready pd vout bench_readout

.control
set num_threads=1
save v(held) v(vout) v(strobe) v(dc)
* Steps of up to 5 ns between edges. At 10 ns the numerical noise of the samples moves the INL by 0.02 mV.
tran 2n 14.1u 0 5n
write inl.raw v(held) v(vout) v(strobe) v(dc)
.endc
.end
