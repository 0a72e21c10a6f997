.subckt block_b vdd vss mid out
X0 out mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 mid vss 1f
C1 out vss 3f
.ends block_b
