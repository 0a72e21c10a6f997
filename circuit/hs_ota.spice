* TWO-STAGE MILLER OTA

.subckt hs_ota vdd vss inp inn vout nbias pd p1 p1b

* BIAS FILTER
* nbias carries the wideband noise of the bias diode, which the 16-times sink would put on vout above the loop bandwidth.
XRfilter nbias nbias_quiet vss sky130_fd_pr__res_high_po_0p35 L=50  $ about 50 kOhm, corner near 1 MHz
XMfilter vss nbias_quiet vss vss sky130_fd_pr__nfet_01v8 W=30 L=20 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ gate capacitor, 4.2 pF at 0.7 V

* INPUT PAIR AND MIRROR LOAD
XMin1 mirror inn tail vss sky130_fd_pr__nfet_01v8_lvt W=50 L=2 ad=14.5 as=14.5 pd=100.58 ps=100.58  $ gm/ID 15, 40 uA; lvt for tail headroom at ss_cold
XMin2 stage1 inp tail vss sky130_fd_pr__nfet_01v8_lvt W=50 L=2 ad=14.5 as=14.5 pd=100.58 ps=100.58  $ gm/ID 15, 40 uA
XMload1 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 W=58 L=1 ad=16.82 as=16.82 pd=116.58 ps=116.58  $ gm/ID 12, keeps XMin1 out of triode at ss_cold
XMload2 stage1 mirror vdd vdd sky130_fd_pr__pfet_01v8 W=58 L=1 ad=16.82 as=16.82 pd=116.58 ps=116.58  $ gm/ID 12
XMtail tail nbias_quiet vss vss sky130_fd_pr__nfet_01v8 W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ 80 uA from nbias

* SECOND STAGE
XMdrive vout stage1 vdd vdd sky130_fd_pr__pfet_01v8 W=280 L=1 ad=81.2 as=81.2 pd=560.58 ps=560.58  $ gm/ID 12.7, 160 uA; L = 1 for gain
XMsink vout nbias vss vss sky130_fd_pr__nfet_01v8 W=80 L=1 ad=23.2 as=23.2 pd=160.58 ps=160.58  $ 160 uA from nbias; unfiltered, as vout kicks its gate

* COMPENSATION
XRnull stage1 zero vss sky130_fd_pr__res_high_po_0p35 L=0.5  $ about 1/gm of XMdrive, zero near infinity
XCmiller zero vout sky130_fd_pr__cap_mim_m3_1 W=18 L=18  $ 0.65 pF, 120 MHz in phase 2 with the drive gate-drain
XMslown zero p1 slow vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ lvt, node near mid-rail at 1.62 V
XMslowp zero p1b slow vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCslow1 slow vout sky130_fd_pr__cap_mim_m3_1 W=37.5 L=37.5  $ half of 5.6 pF, 15 MHz in phase 1
XCslow2 slow vout sky130_fd_pr__cap_mim_m3_1 W=37.5 L=37.5  $ half of 5.6 pF

* POWER-DOWN
XMpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMoffload mirror pdb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMoffdrive stage1 pdb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMoffout vout pd vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends hs_ota
