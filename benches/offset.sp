offset: output at dC = 0 less the vref pin, one mismatch sample a run, and its change over supply
.include ../circuit/hs_bias.spice
.include ../circuit/hs_ota.spice
.include ../circuit/hs_switches.spice
.include ../circuit/hs_phases.spice
.include ../build/hinge_sense_wired.spice
.include lib/bench_parts.spice
* The offset is read to 0.1 mV: the default reltol leaves about that much numerical noise.
.option reltol=1e-5 vntol=1e-7

Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vvr vr_source 0 {vr}
Vvref vref_source 0 {vref}
Vhigh high 0 {vdd}

* PHASE REQUEST
* 0.5 us of phase 1 from the operating point, then 1 MHz with phase 2 (low) 400 ns
Vreq req_source 0 PULSE({vdd} 0 0.5u 1n 1n 399n 1u)
Xreq req_source phase_req vbench bench_driver

* READOUT
Xcore vdd vbench vr_source vref_source vref 0 high p1 p1b p1e p1eb p2 p2b p2e p2eb sense vout vout
+ drive_x drive_r bench_core
Xphases vdd 0 phase_req p1 p1b p1e p1eb p2 p2b p2e p2eb strobe hs_phases
Xphase_wiring p1 p1b p1e p1eb p2 p2b p2e p2eb 0 hinge_sense_phase_wiring
Xsensor drive_x drive_r sense bench_sensor dc_ff=0
Xnext vout held strobe vbench bench_sampler
* The model bench reads the offset alone and skips the change over supply.
.param supply_change=1
.csparam supply_change={supply_change}
.csparam corner_vdd={vdd}
.csparam mismatch={MC_MM_SWITCH}

.control
set num_threads=1
save v(held) v(vout) v(strobe) v(vref)

* The first sample is read, 20 ns after strobe falls at about 0.9 us. The third one, after two
* more periods, differed from it by 3 uV or less at tt and ss_cold at both supply ends.
let half = corner_vdd/2
tran 0.1n 1u 0 1n
meas tran strobe_end when v(strobe)=half fall=1
let instant = strobe_end + 20n
meas tran held_sample find v(held) at=$&instant
meas tran vref_pin find v(vref) at=$&strobe_end
let offset = 1000 * (held_sample - vref_pin)
echo "vo_offset_mv = $&offset"
* The OTA's own output as strobe begins to fall, before the next stage's switch kicks it, for the model
let before = strobe_end - 2n
meas tran vout_sample find v(vout) at=$&before
let vout_offset = 1000 * (vout_sample - vref_pin)
echo "vout_offset_mv = $&vout_offset"

* CHANGE OVER SUPPLY
* Without mismatch only: the offset at 1.98 V less that at 1.62 V, at this corner's process and
* temperature. Both ends are run at every corner, so that each prints the same figures.
if mismatch = 0
  if supply_change
    alterparam vdd=1.62
    reset
    tran 0.1n 1u 0 1n
    meas tran strobe_low when v(strobe)=0.81 fall=1
    let instant_low = strobe_low + 20n
    meas tran held_low find v(held) at=$&instant_low
    meas tran vref_low find v(vref) at=$&strobe_low
    let low = 1000 * (held_low - vref_low)
    set offset_low = "$&low"
    alterparam vdd=1.98
    reset
    tran 0.1n 1u 0 1n
    meas tran strobe_high when v(strobe)=0.99 fall=1
    let instant_high = strobe_high + 20n
    meas tran held_high find v(held) at=$&instant_high
    meas tran vref_high find v(vref) at=$&strobe_high
    let high = 1000 * (held_high - vref_high)
    set offset_high = "$&high"
    let change = ($offset_high) - ($offset_low)
    echo "offset_low_mv = $offset_low"
    echo "offset_high_mv = $offset_high"
    echo "offset_supply_mv = $&change"
  end
end
.endc
.end
