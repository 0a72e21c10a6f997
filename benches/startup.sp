Bias start-up on a 10 us supply ramp, pd held high and pd low
.include ../circuit/hs_bias.spice
.include lib/bench_parts.spice

* SUPPLIES
* The macro supply ramps from 0.1 us to 10.1 us and crosses 90% at 9.1 us.
Vdd_held vdd_held 0 PWL(0 0 0.1u 0 9.1u {0.9*vdd} 10.1u {vdd})
Vdd_low vdd_low 0 PWL(0 0 0.1u 0 9.1u {0.9*vdd} 10.1u {vdd})
Vbench vbench 0 {vdd}

* CONTROL PINS
Vpd_held pd_held_in 0 PWL(0 {vdd} 9.1u {vdd} 9.101u 0)
Vpd_low pd_low_in 0 0
Vext ext_in 0 0
Xdrive_pd_held pd_held_in pd_held vbench bench_driver
Xdrive_pd_low pd_low_in pd_low vbench bench_driver
Xdrive_ext ext_in bias_ext vbench bench_driver

* CHIP REFERENCE CURRENT
* A PMOS mirror on the bench supply stands for the chip's source, so ibias rises and stops when the pin is cut.
Iref ref 0 20u
XMref ref ref vbench vbench sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMsource_held ibias_held ref vbench vbench sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsource_low ibias_low ref vbench vbench sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* MACROS
Xheld vdd_held 0 pd_held bias_ext ibias_held nbias_held hs_bias
Xlow vdd_low 0 pd_low bias_ext ibias_low nbias_low hs_bias

* NEXT STAGE
XMnext_held next_held nbias_held 0 0 sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMnext_low next_low nbias_low 0 0 sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vnext_held vbench next_held 0
Vnext_low vbench next_low 0

.control
set num_threads=1
* Gear, because the trapezoidal rule rings in the current of the 0 V sources after the start-up kick.
option method=gear
save vdd_held i(vnext_held) i(vnext_low)
tran 10n 15.1u 0 10n

* START TIMES
* A case that never reaches 2 uA reads about 1e6 us.
let after = time ge 9.0999u
let up_held = (i(vnext_held) ge 2u) * after
let up_low = (i(vnext_low) ge 2u) * after
let start_pd_us = 1e6 * (vecmin(time * up_held + (1 - up_held)) - 9.1u)
let start_low_us = 1e6 * (vecmin(time * up_low + (1 - up_low)) - 9.1u)
let start_pd_us = start_pd_us * (start_pd_us gt 0)
let start_low_us = start_low_us * (start_low_us gt 0)
let start_us = start_pd_us * (start_pd_us ge start_low_us) + start_low_us * (start_low_us gt start_pd_us)
print start_pd_us
print start_low_us
print start_us
.endc
.end
