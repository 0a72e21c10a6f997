pins: input levels of the digital inputs, a DC sweep through each pin's first cells
.include ../circuit/hs_bias.spice
.include ../circuit/hs_ota.spice

* The first cells are placed here on their own, on one swept input. In the whole macro the
* sequencer's latches took some 50 Newton iterations at every point of a DC sweep.
Vdd vdd 0 {vdd}
Vin in 0 0
Vhigh high 0 {vdd}
Vvref vref 0 {vref}
.csparam supply={vdd}

* SEQUENCER
* The stock flow's cells at the ports (build/hs_sequencer.spice), which the post script checks
Xclk_buffer in 0 0 vdd vdd clk_buffer sky130_fd_sc_hd__clkbuf_2
Xpd_hold in 0 0 vdd vdd pd_hold sky130_fd_sc_hd__clkdlybuf4s50_1
Xcount_buffer in 0 0 vdd vdd count_buffer sky130_fd_sc_hd__clkdlybuf4s25_1

* ANALOG BLOCKS
* pd swept with bias_ext high and ibias grounded, so that the blocks draw no current as they wake
Xbias_pd vdd 0 in high 0 nbias_pd hs_bias
Xota_pd vdd 0 vref vref ota_out 0 in high 0 0 hs_ota
Xbias_ext vdd 0 high in 0 nbias_ext hs_bias

.control
set num_threads=1
let top = supply
dc vin 0 $&top 1m
write pins_dc.raw v(in) v(clk_buffer) v(pd_hold) v(count_buffer) v(xbias_pd.pdb) v(xota_pd.pdb) v(xbias_ext.bias_extb)
.endc
.end
