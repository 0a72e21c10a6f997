* SWITCHES AND C2

.subckt hs_switches vdd vss vr vref sense vout drive_x drive_r p1 p1b p1e p1eb p2 p2b p2e p2eb

* FEEDBACK CAPACITOR
XC2 sense bottom sky130_fd_pr__cap_mim_m3_1 W=9.72 L=9.72  $ 195 fF at tt, one plate; with the 6.4 fF of drawn wiring across it, 201 fF

* S1, AUTOZERO
* S1 opens on the early phase, ahead of the plate and drive switches, so their charge never
* reaches the sense island: what they inject is reset when phase 2 drives those nodes.
* S1 is an NMOS alone. The standard-Vt PMOS beside it was off at 0.9 V at the ss corners, where
* S1's resistance matters, and elsewhere added charge that no half-size dummy cancels over supply.
* The poly in series filters the OTA's output-stage noise at the fast corners.
XRs1 vout s1_drain vss sky130_fd_pr__res_high_po_0p35 L=0.6  $ 1.5 kOhm at tt, mostly contact
XMs1n s1_drain p1e sense vss sky130_fd_pr__nfet_01v8_lvt W=14 L=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58  $ 4 kOhm at ss_cold: pole near 10 MHz with the poly

* S1 DUMMIES
* With the poly on S1's vout side, about 80% of S1's channel charge reaches sense, and that share
* grows with the supply. The dummies are sized at both supply ends of each process and temperature:
* the NMOS one sets the change over supply, the PMOS one the level. Each turns on one slow
* inverter after S1 has opened, so that its channel charge is drawn from sense alone.
XMdummyn sense dummy_n sense vss sky130_fd_pr__nfet_01v8_lvt W=11.6 L=0.35 ad=3.36 as=3.36 pd=23.78 ps=23.78  $ set in the offset bench
XMdummyp sense dummy_p sense vdd sky130_fd_pr__pfet_01v8 W=11.7 L=0.35 ad=3.39 as=3.39 pd=23.98 ps=23.98  $ set in the offset bench
XMdelaynn dummy_n p1e vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ about 1 ns
XMdelaynp dummy_n p1e vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdelaypn dummy_p p1eb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdelaypp dummy_p p1eb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* An off PMOS balances the leakage of S1 and the NMOS dummy into sense at 105 C, mostly
* gate-induced drain leakage: its own flows the other way.
XMleakp sense vdd sense vdd sky130_fd_pr__pfet_01v8 W=16.5 L=0.35 ad=4.785 as=4.785 pd=33.58 ps=33.58  $ set in the leak bench, schematic and extracted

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
