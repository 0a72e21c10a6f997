ready_load: ready's delay from the clock and its edge times with a capacitor on the pin, whole circuit
.include ../build/hinge_sense_wired.spice
.include lib/bench_parts.spice
.param ready_load_pf=0

Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vibias ibias_supply vbench 0

* count = 3: pd falls at 0.05 us, ready rises at the clock's rising edge at 3 us
* pd rises again at 3.3 us, which clears ready at once.
Vclk clk_src 0 PULSE(0 {vdd} 0 1n 1n 599n 1u)
Vpd pd_src 0 PWL(0 {vdd} 0.05u {vdd} 0.051u 0 3.3u 0 3.301u {vdd})
Vc0 count_src0 0 {vdd}
Vc1 count_src1 0 {vdd}
Vc2 count_src2 0 0
Vc3 count_src3 0 0
Vext bias_ext_src 0 0
Vdc dc 0 {full_scale_ff}

Xh vdd vbench ibias_supply clk_src pd_src count_src0 count_src1 count_src2 count_src3 bias_ext_src dc
+ held strobe ready pd vout bench_readout
Cload ready 0 {ready_load_pf*1p}
.csparam half={vdd/2}
.csparam low={0.1*vdd}
.csparam high={0.9*vdd}

.control
set num_threads=1
save v(xh.clk) v(pd) v(ready)
tran 0.1n 3.45u 0 10n
meas tran clock_up when v(xh.clk)=half rise=4
meas tran ready_low_up when v(ready)=low rise=1
meas tran ready_half_up when v(ready)=half rise=1
meas tran ready_high_up when v(ready)=high rise=1
meas tran pd_up when v(pd)=half rise=1
meas tran ready_high_down when v(ready)=high fall=1
meas tran ready_half_down when v(ready)=half fall=1
meas tran ready_low_down when v(ready)=low fall=1
let delay = 1e9 * (ready_half_up - clock_up)
let settled = 1e9 * (ready_high_up - clock_up)
let rise = 1e9 * (ready_high_up - ready_low_up)
let clear = 1e9 * (ready_half_down - pd_up)
let fall = 1e9 * (ready_low_down - ready_high_down)
echo "ready_delay_ns = $&delay"
echo "ready_settled_ns = $&settled"
echo "ready_rise_ns = $&rise"
echo "ready_clear_ns = $&clear"
echo "ready_fall_ns = $&fall"
.endc
.end
