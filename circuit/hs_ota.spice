* TWO-STAGE MILLER OTA

.subckt hs_ota vdd vss inp inn vout nbias pd p1 p1b ready

* BIAS FILTERS
* nbias carries the wideband noise of the bias diode, which the mirrors would copy onto the tail and vout.
XRfilter nbias nbias_quiet vss sky130_fd_pr__res_high_po_0p35 L=50  $ about 50 kOhm, corner near 1 MHz
XMfilter vss nbias_quiet vss vss sky130_fd_pr__nfet_01v8 W=30 L=20 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ gate capacitor, 4.2 pF at 0.7 V

* SINK REFERENCE
* The sink runs from a diode of its own (gm/ID 7.7 at tt, 5.4 at ff_hot), so that its channel
* noise, which reaches sense through S1 above the phase-1 crossover, is half what a copy of nbias
* would give.
XMsrefn sref_p nbias vss vss sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 40 uA, four nbias units
XMsrefd sref_p sref_p vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMsrefm sink_ref sref_p vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 1:1
* 40 uA, so that sink_ref charges the sink filter within the first microsecond after power-down
XMsinkref sink_ref sink_ref vss vss sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 8 uA/um, strong inversion

* The sink has a filter of its own, so that vout steps kicking its gate do not reach the tail.
* A large RC keeps both the kick and its recovery small within one phase 2.
XRsinkfilter sink_ref nbias_sink vss sky130_fd_pr__res_high_po_0p35 L=200  $ about 200 kOhm, corner near 100 kHz
XMsinkfilter1 vss nbias_sink vss vss sky130_fd_pr__nfet_01v8 W=30 L=20 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ 4.2 pF
XMsinkfilter2 vss nbias_sink vss vss sky130_fd_pr__nfet_01v8 W=30 L=20 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ 4.2 pF
* The sink filter takes about 8 us to charge after power-down, so it is bypassed until ready rises.
* Its bypass opens in phase 1, with vout at rest, and leaves about 0.2 mV of charge on 8.4 pF.
XMsinkfastn sink_ref readyb nbias_sink vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsinkfastp sink_ref ready nbias_sink vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INPUT PAIR AND MIRROR LOAD
XMin1 mirror inn tail vss sky130_fd_pr__nfet_01v8_lvt W=100 L=1 ad=29 as=29 pd=200.58 ps=200.58  $ gm/ID 16.5, 120 uA; L = 1 halves the load on sense
XMin2 stage1 inp tail vss sky130_fd_pr__nfet_01v8_lvt W=100 L=1 ad=29 as=29 pd=200.58 ps=200.58  $ gm/ID 16.5, 120 uA
XMload1 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 W=174 L=1 ad=50.46 as=50.46 pd=348.58 ps=348.58  $ gm/ID 12, keeps XMin1 out of triode at ss_cold
XMload2 stage1 mirror vdd vdd sky130_fd_pr__pfet_01v8 W=174 L=1 ad=50.46 as=50.46 pd=348.58 ps=348.58  $ gm/ID 12
* 240 uA, so that the phase-1 loop crosses near 8 MHz at the ss corners with 27 pF
XMtail tail nbias_quiet vss vss sky130_fd_pr__nfet_01v8 W=120 L=1 ad=34.8 as=34.8 pd=240.58 ps=240.58  $ 24 nbias units
* Tail capacitor: the tail and pair current noise would otherwise reach sense through the pair's
* gate-source capacitance above the loop bandwidth.
XMtailcap vdd tail vdd vdd sky130_fd_pr__pfet_01v8 W=30 L=10 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ gate capacitor, 2.2 pF

* SECOND STAGE
* The sink runs 1.5 times the tail. At the start of phase 1 the tail's whole current flows through
* the slow capacitor into vout, and a sink no larger than the tail then cannot pull vout down.
* L = 0.5 keeps the drive's gate capacitance small, so that the second pole stays well above the
* slow branch's zero, where the phase-1 loop has only the Miller capacitor.
XMdrive vout stage1 vdd vdd sky130_fd_pr__pfet_01v8 W=900 L=0.5 ad=261 as=261 pd=1800.58 ps=1800.58  $ 360 uA, weak inversion: saturated at vout 1.45 V, vdd 1.62 V
XMsink vout nbias_sink vss vss sky130_fd_pr__nfet_01v8 W=45 L=1 ad=13.05 as=13.05 pd=90.58 ps=90.58  $ 360 uA, nine times XMsinkref

* COMPENSATION
* Three pieces in parallel, 0.5 kOhm: near 1/gm of XMdrive, which now runs 360 uA. At 1.5 kOhm the
* zero fell to 50 MHz and the phase-2 loop kept 10 to 15 dB of gain up to 100 MHz.
XRnull1 stage1 zero vss sky130_fd_pr__res_high_po_0p35 L=0.6  $ 1.5 kOhm each, mostly contact; Magic reads L = 0.5 as under 0.35 um
XRnull2 stage1 zero vss sky130_fd_pr__res_high_po_0p35 L=0.6
XRnull3 stage1 zero vss sky130_fd_pr__res_high_po_0p35 L=0.6
XCmiller zero vout sky130_fd_pr__cap_mim_m3_1 W=29 L=29  $ 1.7 pF: phase 2 crosses near 10 MHz at ss, 84 deg
* The slow capacitor takes stage1 directly, through about 1/gm of XMdrive in all. Behind XRnull
* its zero fell inside the phase-1 loop and lifted the crossover.
XMslown stage1 p1 slow_switch vss sky130_fd_pr__nfet_01v8_lvt W=40 L=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ lvt, node near mid-rail at 1.62 V
XMslowp stage1 p1b slow_switch vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
XRslow1 slow_switch slow vss sky130_fd_pr__res_high_po_0p35 L=1  $ four in parallel, 0.5 kOhm: zero near 11 MHz with 27 pF
XRslow2 slow_switch slow vss sky130_fd_pr__res_high_po_0p35 L=1
XRslow3 slow_switch slow vss sky130_fd_pr__res_high_po_0p35 L=1
XRslow4 slow_switch slow vss sky130_fd_pr__res_high_po_0p35 L=1
XCslow1 slow vout sky130_fd_pr__cap_mim_m3_1 W=58 L=58  $ a quarter of 27 pF, 8 MHz in phase 1 at ss_cold
XCslow2 slow vout sky130_fd_pr__cap_mim_m3_1 W=58 L=58  $ a quarter of 27 pF
XCslow3 slow vout sky130_fd_pr__cap_mim_m3_1 W=58 L=58  $ a quarter of 27 pF
XCslow4 slow vout sky130_fd_pr__cap_mim_m3_1 W=58 L=58  $ a quarter of 27 pF

* POWER-DOWN AND READY
XMpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMoffload mirror pdb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMoffdrive stage1 pdb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMreadyn readyb ready vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMreadyp readyb ready vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMoffout vout pd vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends hs_ota
