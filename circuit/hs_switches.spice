* SWITCHES AND C2

.subckt hs_switches vdd vss vr vref sense vout drive_x drive_r p1 p1b p1e p1eb p2 p2b p2e p2eb

* FEEDBACK CAPACITOR
XC2 sense bottom sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85  $ 200 fF at tt, one plate

* S1, AUTOZERO
XMs1n vout p1 sense vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ with the PMOS, 1.35 kOhm at ss_cold
XMs1p vout p1b sense vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ carries most of the current at 0.9 V
* The dummy is one PMOS shorted on sense, sized in the offset bench for the net charge of both
* halves of S1. A half-size NMOS and PMOS pair put enough n-well leakage on sense at 105 C to
* droop vout by 0.1% over the settle bench's long phase 2.
XMdummyp sense p1 sense vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ offset +2.5 mV at tt

* C2 BOTTOM PLATE
XMrefn vref p1e bottom vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 200 fF only, small for low injection
XMrefp vref p1eb bottom vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMoutn vout p2 bottom vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ pole near 150 MHz at ss_cold, outside the loop
XMoutp vout p2b bottom vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DRIVE X
XMxvrn vr p1e drive_x vss sky130_fd_pr__nfet_01v8_lvt W=12 L=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ 470 Ohm at ss_cold with the PMOS
XMxvrp vr p1eb drive_x vdd sky130_fd_pr__pfet_01v8_lvt W=48 L=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58
* The rail switch is wider than its settling needs, so that its charge cancels the vr switch's at p1e.
XMxvss drive_x p2e vss vss sky130_fd_pr__nfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ balances the vr switch charge

* DRIVE R
XMrvrn vr p2e drive_r vss sky130_fd_pr__nfet_01v8_lvt W=12 L=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ as drive x
XMrvrp vr p2eb drive_r vdd sky130_fd_pr__pfet_01v8_lvt W=48 L=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMrvss drive_r p1e vss vss sky130_fd_pr__nfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ balances the vr switch charge

.ends hs_switches
