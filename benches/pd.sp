pd: supply current in power-down with the clock running, whole circuit
.include ../build/hinge_sense_wired.spice
.include lib/bench_parts.spice

Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vibias ibias_supply vbench 0

Vclk clk_src 0 PULSE(0 {vdd} 0 1n 1n 599n 1u)
Vpd pd_src 0 {vdd}
Vc0 count_src0 0 {vdd}
Vc1 count_src1 0 {vdd}
Vc2 count_src2 0 0
Vc3 count_src3 0 0
Vext bias_ext_src 0 0
Vdc dc 0 {full_scale_ff}

Xh vdd vbench ibias_supply clk_src pd_src count_src0 count_src1 count_src2 count_src3 bias_ext_src dc
+ held strobe ready pd vout bench_readout

.control
set num_threads=1
save i(Vdd) i(Vibias)
tran 1n 3u 0 5n
* the macro's vdd pin and the current it takes through ibias, over 2 clock periods
meas tran ivdd avg i(Vdd) from=1u to=3u
meas tran iibias avg i(Vibias) from=1u to=3u
let ipd = -1e6 * (ivdd + iibias)
let ipd_vdd = -1e6 * ivdd
let ipd_ibias = -1e6 * iibias
echo "ipd_ua = $&ipd"
echo "ipd_vdd_ua = $&ipd_vdd"
echo "ipd_ibias_ua = $&ipd_ibias"
.endc
.end
