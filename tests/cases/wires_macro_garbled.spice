* flat extraction of the two blocks and their wiring
.subckt hinge_sense vdd vss in out
X0 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 out mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 mid vss 6.5f
C1 mid out
C2 in vss 2f
C3 out vss 4f
C4 in mid 0.5f
.ends hinge_sense
