* Sequencer ports in the stock flow's layout, cut down to the input cells
.subckt hs_sequencer clk pd count0 count1 count2 count3 phase_req ready vdd vss
Xclkbuf_0_clk clk vss vss vdd vdd clknet_0_clk sky130_fd_sc_hd__clkbuf_2
Xdelaybuf_0_clk clk vss vss vdd vdd delaynet_0_clk sky130_fd_sc_hd__clkbuf_2
Xhold11 pd vss vss vdd vdd net10 sky130_fd_sc_hd__clkdlybuf4s50_1
Xinput2 count0 vss vss vdd vdd net1 sky130_fd_sc_hd__clkdlybuf4s25_1
Xinput3 count1 vss vss vdd vdd net2 sky130_fd_sc_hd__clkdlybuf4s25_1
Xinput4 count2 vss vss vdd vdd
+ net3 sky130_fd_sc_hd__clkdlybuf4s25_1
Xinput5 count3 vss vss vdd vdd net4 sky130_fd_sc_hd__clkdlybuf4s25_1
Xn35 net1 net10 vss vss vdd vdd count0 sky130_fd_sc_hd__nand2_1
.ends hs_sequencer
