* SWITCHES AND C2

.subckt hs_switches vdd vss vr vref sense vout drive_x drive_r p1 p1b p1e p1eb p2 p2b p2e p2eb

* FEEDBACK CAPACITOR
XC2 sense bottom sky130_fd_pr__cap_mim_m3_1 W=9.72 L=9.72  $ 195 fF at tt, one plate; with the 6.4 fF of drawn wiring across it, 201 fF

* S1, AUTOZERO
* S1 opens on the early phase, ahead of the plate and drive switches, so their charge never
* reaches the sense island: what they inject is reset when phase 2 drives those nodes.
* S1's own resistance spans 1.1 kOhm at ff_hot to 5.5 kOhm at ss_cold. The poly in series sets a
* floor, so that S1 and the sense node filter the OTA's output-stage noise at the fast corners too.
XRs1 vout s1_drain vss sky130_fd_pr__res_high_po_0p35 L=1  $ 2 kOhm at tt, mostly contact
XMs1n s1_drain p1e sense vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ alone at ss_cold: 5.5 kOhm, pole above the phase-1 crossover
XMs1p s1_drain p1eb sense vdd sky130_fd_pr__pfet_01v8 W=10 L=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ standard Vt: off with vout at 1.49 V, 1.62 V
* Half-size dummies on the opposite phase cancel S1's channel and overlap charge. The PMOS dummy
* has long diffusions, so that its p+ junctions on sense cancel the n+ junctions' leakage at 105 C.
XMdummyn sense p1eb sense vss sky130_fd_pr__nfet_01v8_lvt W=5.3 L=0.35 ad=1.54 as=1.54 pd=11.18 ps=11.18  $ set in the offset bench over corners
XMdummyp sense p1e sense vdd sky130_fd_pr__pfet_01v8 W=5 L=0.35 ad=15 as=15 pd=16 ps=16  $ 3 um diffusions, set in the leak bench

* C2 BOTTOM PLATE
XMrefn vref p1 bottom vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 200 fF only, small for low injection
XMrefp vref p1b bottom vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMoutn vout p2 bottom vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ pole near 150 MHz at ss_cold, outside the loop
XMoutp vout p2b bottom vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DRIVE X
XMxvrn vr p1 drive_x vss sky130_fd_pr__nfet_01v8_lvt W=12 L=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ 470 Ohm at ss_cold with the PMOS
XMxvrp vr p1b drive_x vdd sky130_fd_pr__pfet_01v8_lvt W=48 L=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMxvss drive_x p2e vss vss sky130_fd_pr__nfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ rail side of the drive step

* DRIVE R
XMrvrn vr p2e drive_r vss sky130_fd_pr__nfet_01v8_lvt W=12 L=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ as drive x
XMrvrp vr p2eb drive_r vdd sky130_fd_pr__pfet_01v8_lvt W=48 L=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMrvss drive_r p1 vss vss sky130_fd_pr__nfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ rail side of the drive step

.ends hs_switches
