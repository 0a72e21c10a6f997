wake: power-down release to the first settled sample, two clock alignments, whole circuit
.include ../build/hinge_sense_wired.spice
.include lib/bench_parts.spice
.param bias_ext=0
.param pd_fall=0.59u
* The samples are judged to 0.45 mV: the default reltol left up to 0.56 mV of numerical error in them.
.option reltol=1e-5 vntol=1e-7

Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vibias ibias_supply vbench 0

* falling clock edges at 0.6 us + k us
Vclk clk_src 0 PULSE(0 {vdd} 0 1n 1n 599n 1u)
Vpd pd_src 0 PWL(0 {vdd} {pd_fall} {vdd} {pd_fall + 1n} 0)
Vc0 count_src0 0 {vdd}
Vc1 count_src1 0 {vdd}
Vc2 count_src2 0 0
Vc3 count_src3 0 0
Vext bias_ext_src 0 {bias_ext*vdd}
Vdc dc 0 {full_scale_ff}

Xh vdd vbench ibias_supply clk_src pd_src count_src0 count_src1 count_src2 count_src3 bias_ext_src dc
+ held strobe ready pd vout bench_readout

.control
set num_threads=1
save v(held) v(strobe) v(pd) v(ready)
* pd 10 ns before a falling clock edge
* The last sample, 6.4 us after pd falls, is the settled reference. In runs to 10 us the later
* samples stayed within 1 uV of it.
tran 2n 7.1u 0 5n
write wake_early.raw v(held) v(strobe) v(pd) v(ready)
* pd 10 ns after it
alterparam pd_fall=0.61u
reset
tran 2n 7.1u 0 5n
write wake_late.raw v(held) v(strobe) v(pd) v(ready)
.endc
.end
