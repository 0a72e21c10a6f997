pin_cap: capacitance of the digital inputs at 1 MHz, whole circuit
.include ../build/hinge_sense_wired.spice
.include lib/bench_parts.spice

Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
.csparam supply={vdd}

* pins driven straight from sources, power-down set
Vclk clk 0 0
Vpd pd 0 {vdd}
Vcount0 count0 0 0
Vcount1 count1 0 0
Vcount2 count2 0 0
Vcount3 count3 0 0
Vbias_ext bias_ext 0 0

Vvr vr_source 0 {vr}
Rvr vr_source vr 1k
Vvref vref_source 0 {vref}
Rvref vref_source vref 1k
* The ibias pin is held at ground and bias_ext high while pd is low, so that no bias current
* flows: with the analog core running, its operating point took seconds of gmin stepping.
Vibias ibias 0 0
Xdut vdd 0 clk pd count0 count1 count2 count3 bias_ext ibias vr vref sense drive_x drive_r vout
+ ready strobe hinge_sense
Xsensor drive_x drive_r sense bench_sensor dc_ff=0

.control
set num_threads=1
let top = supply

* CAPACITANCE
* 1 V of AC on one pin at a time, held low and then high
foreach pin clk count0 count1 count2 count3 bias_ext
  alter v$pin acmag = 1
  alter v$pin dc = 0
  ac lin 1 1meg 1meg
  write pins_ac_low_{$pin}.raw i(v$pin)
  alter v$pin dc = $&top
  ac lin 1 1meg 1meg
  write pins_ac_high_{$pin}.raw i(v$pin)
  alter v$pin dc = 0
  alter v$pin acmag = 0
end
alter vbias_ext dc = $&top
alter vpd acmag = 1
alter vpd dc = 0
ac lin 1 1meg 1meg
write pins_ac_low_pd.raw i(vpd)
alter vpd dc = $&top
ac lin 1 1meg 1meg
write pins_ac_high_pd.raw i(vpd)
.endc
.end
