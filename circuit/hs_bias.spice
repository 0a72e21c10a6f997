.subckt hs_bias vdd vss pd bias_ext ibias nbias

* CONTROL INVERTERS
XMpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ long, to cut leakage at ff_hot
XMpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMextp bias_extb bias_ext vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ long, to cut leakage at ff_hot
XMextn bias_extb bias_ext vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* BETA MULTIPLIER
XMp1 core_n core_p vdd vdd sky130_fd_pr__pfet_01v8_lvt W=14 L=2 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ gm/ID 8, 10 uA
XMp2 core_p core_p vdd vdd sky130_fd_pr__pfet_01v8_lvt W=14 L=2 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ gm/ID 8, 10 uA
XMn1 core_n core_n vss vss sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same as the output diode
XMn2a core_p core_n core_r vss sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ K = 4, unit 1 of 4
XMn2b core_p core_n core_r vss sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit 2 of 4
XMn2c core_p core_n core_r vss sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit 3 of 4
XMn2d core_p core_n core_r vss sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit 4 of 4
XRcore core_r vss vss sky130_fd_pr__res_high_po_0p35 L=6.25 $ 10 uA at tt, trimmed by size_bias.py

* CORE OFF IN POWER-DOWN OR EXTERNAL MODE
XMoffp1 core_p pdb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMoffp2 core_p bias_extb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMoffn1 core_n pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMoffn2 core_n bias_ext vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* START-UP
* The pull-up chain also has a gate on core_n, so once the core runs it draws only 55 nA at tt
* (0.23 uA at ff_hot) and XMkick is off.
XMsu1 start_a pd vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up, three in series
XMsu2 start_b bias_ext start_a vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsu3 start core_n start_b vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsense start core_n vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ could sink 2 uA, far above the pull-up
XMsoff1 start pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsoff2 start bias_ext vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMkick core_p start vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ source on vss for full gate drive at ss_cold

* EXTERNAL REFERENCE
* The series switch opens in power-down, so the chip's source behind ibias pulls the pin up and stops.
XMibsw ibias pdb ext_n vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt: passes 0.75 V at ss_cold
XMibd ext_n ext_n vss vss sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10 uA, as the output diode
XMiboff ext_n pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMibm ext_x ext_n vss vss sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1:1
XMibsel ext_p bias_ext ext_x vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMextd ext_p ext_p vdd vdd sky130_fd_pr__pfet_01v8_lvt W=14 L=2 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ as the core mirror
XMextoff1 ext_p bias_ext vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMextoff2 ext_p pdb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* OUTPUT DIODE
XMp3 nbias core_p vdd vdd sky130_fd_pr__pfet_01v8_lvt W=14 L=2 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ internal copy
XMexto nbias ext_p vdd vdd sky130_fd_pr__pfet_01v8_lvt W=14 L=2 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ external copy
XMout nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10 uA, consumers mirror 5 um per 10 uA
XMoutoff nbias pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends hs_bias
