* hs_ota, extracted by Magic
.subckt hs_ota vdd vss inp inn vout nbias pd p1 p1b ready
X0 vout stage1 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1
X1 slow vout sky130_fd_pr__cap_mim_m3_1 l=58 w=58
Cw0 inn vss 9.66265e-15
Cw1 inn mirror 1.5e-15
Cw2 mirror inn 1.2e-15
Cw3 inn vout 5.657e-17
Cw4 stage1 vout 7.14e-14
Cw5 vout slow 0.265p
Cw6 stage1 tail 3.1e-14
Cw7 vout vout 4e-15
Cw8 inn tail 1.999e-15
.ends hs_ota
