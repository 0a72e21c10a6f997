power: supply power at 1 MS/s, whole circuit
.include ../build/hinge_sense_wired.spice
.include lib/bench_parts.spice

Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vibias ibias_supply vbench 0
.csparam supply={vdd}

Vclk clk_src 0 PULSE(0 {vdd} 0 1n 1n 599n 1u)
Vpd pd_src 0 PWL(0 {vdd} 0.35u {vdd} 0.351u 0)
Vc0 count_src0 0 {vdd}
Vc1 count_src1 0 {vdd}
Vc2 count_src2 0 0
Vc3 count_src3 0 0
Vext bias_ext_src 0 0
* full-scale input alternating in phase 1, the heaviest drive
Vdc dc 0 PULSE({-full_scale_ff} {full_scale_ff} 0.2u 10n 10n 990n 2u)

Xh vdd vbench ibias_supply clk_src pd_src count_src0 count_src1 count_src2 count_src3 bias_ext_src dc
+ held strobe ready pd vout bench_readout

.control
set num_threads=1
save i(Vdd) i(Vibias) v(ready)
tran 1n 7u 0 5n
* two periods once READY is up, one sample of each sign
meas tran ivdd avg i(Vdd) from=5u to=7u
meas tran iibias avg i(Vibias) from=5u to=7u
meas tran ready_at when v(ready)=0.9 rise=1
let power = -1e3 * (ivdd + iibias) * supply
echo "power_mw = $&power"
.endc
.end
