* two blocks joined by net mid, with out at a pin
.subckt hinge_sense vdd vss in out
Xfirst vdd vss in mid block_a
Xsecond vdd vss mid out block_b
.ends hinge_sense
