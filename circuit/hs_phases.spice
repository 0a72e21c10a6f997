* NON-OVERLAP PHASE GENERATOR

* LOGIC CELLS
.subckt phases_inverter in out vdd vss wn=0.42 wp=1
XMn out in vss vss sky130_fd_pr__nfet_01v8 W={wn} L=0.25 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 W={wp} L=0.25 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends phases_inverter

.subckt phases_nor2 a b out vdd vss
XMna out a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMnb out b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpa stack a vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ two in series
XMpb out b stack vdd sky130_fd_pr__pfet_01v8 W=2 L=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends phases_nor2

.subckt phases_nand2 a b out vdd vss
XMna out a stack vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ two in series
XMnb stack b vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMpa out a vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpb out b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends phases_nand2

* Non-inverting delay: a starved inverter into a MOS capacitor, then a restoring inverter.
* The capacitor pairs an NMOS and a PMOS so that it holds over the whole swing.
.subckt phases_delay in out vdd vss load=1
XMn slow in vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ about 15 uA at tt
XMp slow in vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=1 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ about 16 uA at tt
XMcapn vss slow vss vss sky130_fd_pr__nfet_01v8 W={load} L=2 ad={0.29*load} as={0.29*load} pd={2*load+0.58} ps={2*load+0.58}
XMcapp vdd slow vdd vdd sky130_fd_pr__pfet_01v8 W={load} L=2 ad={0.29*load} as={0.29*load} pd={2*load+0.58} ps={2*load+0.58}
Xrestore slow out vdd vss phases_inverter wn=0.42 wp=1
.ends phases_delay

.subckt hs_phases vdd vss phase_req p1 p1b p1e p1eb p2 p2b p2e p2eb strobe

Xrequest phase_req request_b vdd vss phases_inverter wn=0.42 wp=1

* PHASE 1 CHAIN
* Each chain starts only once the other phase's late NMOS gate has fallen.
Xgate1 request_b p2 start1 vdd vss phases_nor2
Xdelay1e start1 early1 vdd vss phases_delay load=2.2  $ sets the non-overlap gap, with about 8 fF of drawn wiring
Xdelay1l early1 late1 vdd vss phases_delay load=1  $ early-to-late
Xp1e_pre early1 early1_b vdd vss phases_inverter wn=0.42 wp=1
Xp1e_out early1_b p1e vdd vss phases_inverter wn=1 wp=2.5  $ 40 fF, S1 and its dummies
Xp1eb_out early1 p1eb vdd vss phases_inverter wn=0.42 wp=1.05  $ 19 fF; its edge also times the PMOS dummy
Xp1_pre late1 late1_b vdd vss phases_inverter wn=0.42 wp=1
Xp1_out late1_b p1 vdd vss phases_inverter wn=2 wp=5  $ 85 fF with the OTA's Miller switch
Xp1b_out late1 p1b vdd vss phases_inverter wn=4 wp=10  $ 175 fF with the OTA's Miller switch

* PHASE 2 CHAIN
Xgate2 phase_req p1 start2 vdd vss phases_nor2
Xdelay2e start2 early2 vdd vss phases_delay load=2.2  $ also sets the strobe lead
Xdelay2l early2 late2 vdd vss phases_delay load=1
Xp2e_pre early2 early2_b vdd vss phases_inverter wn=0.42 wp=1
Xp2e_out early2_b p2e vdd vss phases_inverter wn=1 wp=2.5  $ 40 fF
Xp2eb_out early2 p2eb vdd vss phases_inverter wn=3 wp=7.5  $ 125 fF
Xp2_pre late2 late2_b vdd vss phases_inverter wn=0.42 wp=1
Xp2_out late2_b p2 vdd vss phases_inverter wn=0.42 wp=1.05  $ 15 fF
Xp2b_out late2 p2b vdd vss phases_inverter wn=0.42 wp=1.05  $ 20 fF

* STROBE
* strobe falls straight from phase_req, ahead of the phase-2 chain's delay.
Xstrobe_gate p2 request_b strobe_b vdd vss phases_nand2
Xstrobe_out strobe_b strobe vdd vss phases_inverter wn=1 wp=2.5  $ 35 fF, next stage and pin

.ends hs_phases
