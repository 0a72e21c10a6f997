.subckt block_a vdd vss in mid
X0 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 mid vss 2f
C1 in vss 1.5f
C2 in mid 0.5f
.ends block_a
