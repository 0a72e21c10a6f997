overrange: output for dC beyond full scale and the samples it takes to recover, whole circuit
.include ../build/hinge_sense_wired.spice
.include lib/bench_parts.spice
* Recovery is judged to 0.45 mV: the default reltol left up to 1.3 mV of numerical error in a sample.
.option reltol=1e-5 vntol=1e-7
.param fs={full_scale_ff}

Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vibias ibias_supply vbench 0

* clock: 1 MHz, phase 1 (high) 600 ns; count = 3, so the first valid sample ends at 4 us
Vclk clk_src 0 PULSE(0 {vdd} 0 1n 1n 599n 1u)
Vpd pd_src 0 PWL(0 {vdd} 0.05u {vdd} 0.051u 0)
Vc0 count_src0 0 {vdd}
Vc1 count_src1 0 {vdd}
Vc2 count_src2 0 0
Vc3 count_src3 0 0
Vext bias_ext_src 0 0

* DC SCHEDULE
* The sample that ends at k us takes the level set 0.2 us into its phase 1, at k - 0.8 us.
* sample  4    5    6    7     8    9-11            12   13    14   15-17           18
* dC     -fs  +fs  -fs  +300  -fs  +120 +150 +200  -fs  -300  +fs  -120 -150 -200  +fs
Vdc dc 0 PWL(0 {-fs} 4.2u {-fs} 4.21u {fs} 5.2u {fs} 5.21u {-fs} 6.2u {-fs} 6.21u 300
+ 7.2u 300 7.21u {-fs} 8.2u {-fs} 8.21u 120 9.2u 120 9.21u 150 10.2u 150 10.21u 200
+ 11.2u 200 11.21u {-fs} 12.2u {-fs} 12.21u -300 13.2u -300 13.21u {fs} 14.2u {fs} 14.21u -120
+ 15.2u -120 15.21u -150 16.2u -150 16.21u -200 17.2u -200 17.21u {fs})

Xh vdd vbench ibias_supply clk_src pd_src count_src0 count_src1 count_src2 count_src3 bias_ext_src dc
+ held strobe ready pd vout bench_readout

.control
set num_threads=1
save v(vout) v(held) v(strobe) v(dc)
tran 2n 18.05u 0 5n
write overrange.raw v(vout) v(held) v(strobe) v(dc)
.endc
.end
