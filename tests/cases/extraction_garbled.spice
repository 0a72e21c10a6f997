* hs_ota, extracted by Magic
.subckt hs_ota vdd vss inp inn vout nbias pd p1 p1b ready
Cw0 inn vss 9.66265e-15
Cw1 inn mirror
Cw2 vout slow 2.65e-13
.ends hs_ota
