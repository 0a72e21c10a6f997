# hinge-sense datasheet

hinge-sense is a switched-capacitor charge-amplifier readout for a differential capacitive MEMS
accelerometer, delivered as a hard macro on SKY130 with 1.8 V devices. It converts ±100 fF of
sensor imbalance (dC = C_X − C_R) into ±0.45 V around vref = 0.9 V at 1 MS/s, with a power-down
and a defined wake-up.

Each sample uses correlated double sampling in three steps. In phase 1 the feedback capacitor C2
(200 fF of cap_mim_m3_1) stores the OTA's offset and low-frequency noise. In an intermediate phase
every switch opens. In phase 2 the drive switches apply opposite steps of V_R to the half-bridge,
so that

    Vo = vref + dC · V_R / C2

A beta multiplier biases a two-stage Miller OTA with an NMOS input pair. Its second stage's sink
runs from a strong-inversion reference of its own at 1.5 times the tail current, 27 pF of
compensation is switched in for phase 1, and 1.5 kΩ of poly in series with the autozero switch
S1, an lvt NMOS, filters the output stage's noise before it reaches the summing node. S1's
dummies turn on through slow inverters after S1 has opened, sized so that the offset holds over
the supply. The OTA's filtered bias nodes are drawn between grounded tracks and under a grounded
plane, so that vout does not kick them. A cross-coupled non-overlap generator makes the phases,
and a sequencer of sky130_fd_sc_hd cells holds phase 1 for a pin-set number of clock periods
after power-down before it raises ready.

## Block diagram

```
 clk ─┐                                     vr ─────────┐        vref ───┐
 pd ──┤  hs_sequencer   phase_req  ┌────────────┐  p1,p1e,p2,p2e  ┌──────┴──────────────┐
 count┤  (sky130_fd_sc_hd) ───────►│ hs_phases  │────────────────►│ hs_switches         │──► drive_x, drive_r
 ready◄┘                           │ non-overlap│──► strobe       │ C2 (MIM), S1, drive │◄── sense (summing node)
                                   └────────────┘                 │ and C2 plate TGs    │
 ibias, bias_ext ─► hs_bias ──► nbias ──► hs_ota (two-stage Miller, NMOS input) ◄──────┘──► vout
                   beta multiplier        inn = sense, inp = vref, out = vout
```

## Pins

The macro has 18 pins, all on metal 3: the analog ones on the bottom edge and the digital ones on
the top edge, with vdd and vss on both (see "Views and size" for their positions).

| Pin | Direction | Function | Condition | In power-down |
|---|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, ground | pd high while vdd ramps | current in "Supply current, references and digital pins" |
| clk | input | sample clock, 1 MHz, high 600 ns (phase 1) and low 400 ns (phase 2) | may run or stop in power-down; we recommend running it while pd is high (see "The sequencer") | ignored, the sequencer is held in reset |
| pd | input | power-down, high = off, asynchronous | high while vdd ramps, since it is the sequencer's only reset | high |
| count0 to count3 | input | wake-up hold of max(count, 3) clock periods of phase 1 after pd falls; 6 or more at 2 MS/s | static while pd is low | may change |
| bias_ext | input | 0 = internal beta multiplier, 1 = external current on ibias | change only while pd is high | may change |
| ibias | input | 10 µA from the chip's PMOS source, sunk by a diode-connected NMOS while pd is low | sunk in both modes while pd is low; mirrored to the OTA only with bias_ext = 1 | cut: the source pulls the pin up and stops (row pd_ibias) |
| ready | output | rises at the clock edge that ends the hold; the next phase 2 gives the first valid sample | low until the hold ends | low |
| strobe | output | high while the next stage may track vout in phase 2; falls first, at least 2 ns before any phase-2 switch opens | the next stage ends its sampling on the falling edge | low |
| vr | analog input | 0.9 V drive reference | low impedance at the sample rate (1 kΩ in the benches) | connected to drive_x, no DC load |
| vref | analog input | 0.9 V output reference, the OTA's non-inverting input | as vr | gate and switch load only |
| drive_x, drive_r | analog outputs | drive electrodes of C_X and C_R, stepped by V_R in opposite directions in phase 2 | to the sensor's drive electrodes alone | drive_x at vr, drive_r at vss (phase-1 state) |
| sense | analog input | proof-mass node, the OTA's summing node | sensor and its wiring alone; its parasitic is in "Sensor range" | tied to vout through S1, so near vss |
| vout | analog output | Vo, to be sampled by the next stage while strobe is high | the next stage of "Operating conditions"; heavier loads in "Loads and overrange" | pulled to vss |

## Operating conditions

| Quantity | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | −40 to 105 C |
| Sample rate | 1 MS/s: clk 1 MHz, high 600 ns (phase 1) and low 400 ns (phase 2), 60% duty. Every row holds there |
| 2 MS/s | clk 2 MHz, high 300 ns and low 200 ns. Only settling_2msps and memory_2msps are run there, both stretch rows, both met at every corner; count must then be 6 or more |
| V_R and vref | 0.9 V each, through 1 kΩ in the benches |
| Bias | 10 µA into ibias from a PMOS source, or the internal beta multiplier |
| Sensor | C_X and C_R of 1 pF ± dC/2, 0.3 pF of parasitic capacitance on sense |
| Load on vout | a transmission gate onto 1 pF, closed while strobe is high |

The benches drive every digital pin through a kit buffer (sky130_fd_sc_hd__buf_2) on the bench
supply. Sign-off runs five corners, each with the resistor and capacitor corner that it names:

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_cold | ss | 1.62 V | −40 C | high |
| ss_hot | ss | 1.62 V | 105 C | high |
| ff_hot | ff | 1.98 V | 105 C | low |
| ff_hot_1v62 | ff | 1.62 V | 105 C | low |

## Performance

Every figure of this section comes from the whole `signoff run` of each configuration in
signoff/ that `.ci/run` made on a clean clone, named in each table's first line. In that run every
analog block and the routed sequencer are simulated from their Magic extractions (capacitance
only), joined by the top level with the wire loads of the drawn top cell; the kit's buffers of
the bench are simulated from their schematics. model_agreement and model_gain_tt are figures of
the real-number model with parameters from block runs on that netlist, logic_bench and
logic_reset of the sequencer in Icarus (RTL and the flow's netlist), and the flow rows of the
routed sequencer in OpenROAD (slow corner ss, −40 C, 1.60 V; fast corner ff, −40 C, 1.95 V; hold
slack is the worse of the two). The noise rows are an estimate from .noise of the phase-1 and
phase-2 loops plus kT/C of C2, C_X and C_R, at 105 C at every corner; ngspice has no periodic
noise analysis. Cells of two values are mean − 3σ and mean + 3σ, and ranges are the least and
the greatest of the mismatch samples.

<!-- table corners -->
Generated by `make tables` (hinge_sense/tables.py) from build/signoff/hinge_sense/spec/values.csv of commit 998ac14.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | ff_hot_1v62 | Other | Status |
|---|---|---|---|---|---|---|---|---|
| function_tt | ≥ 0.882, ≤ 0.918 V | 0.9043 | – | – | – | – | – | met |
| function | ≥ 0.72, ≤ 1.08 V | 0.9043 | 0.7965 | 0.7981 | 1.033 | 1.028 | – | met |
| settling | ≤ 0.1 % | 0.00924 | 0.01497 | 0.02831 | 0.008627 | 0.02642 | – | met |
| settling_2msps (clock_mhz=2) | ≤ 0.1 % | 0.01301 | 0.02537 | 0.03758 | 0.02313 | 0.03922 | – | met (stretch) |
| inl | ≤ 2.25 mV | 0.5152 | 0.4207 | 0.2701 | 0.4592 | 0.2421 | – | met |
| noise (temp=105) | ≤ 0.4 fF | 0.3205 | 0.3133 | 0.3133 | 0.323 | 0.3186 | – | met |
| noise_stretch (temp=105) | ≤ 0.25 fF | 0.3205 | 0.3133 | 0.3133 | 0.323 | 0.3186 | – | missed (stretch) |
| offset | ≥ −25, ≤ 25 mV | −2.694 / 0.8372 | – | – | – | – | – | met |
| wakeup | ≤ 5 us | 4.392 | 4.393 | 4.393 | 4.391 | 4.392 | – | met |
| pd_current | ≤ 2 uA | 0.2249 | 0.195 | 0.2099 | 0.3972 | 0.2983 | – | met |
| phase_margin | ≥ 60 deg | 82.76 | 80.55 | 81.91 | 83.15 | 82.47 | – | met |
| phase_margin_phase1 | ≥ 45 deg | 89.65 | 69.48 | 85.53 | 88.93 | 81.36 | – | met |
| startup | ≤ 5 us | 0.0955 | 0.1683 | 0.1465 | 0.06487 | 0.1087 | – | met |
| power | ≤ 2.2 mW | 1.38 | – | – | – | – | – | met |
| model_agreement | ≤ 4.5 mV | 0.09778 | 0.1074 | 0.178 | 0.2426 | 0.2783 | – | met |
| logic_bench | ≤ 0 | 0 | – | – | – | – | – | met |
| logic_reset | ≤ 0 | 0 | – | – | – | – | – | met |
| flow_violations | ≤ 0 | 0 | – | – | – | – | – | met |
| flow_slack_slow | ≥ 0 ns | 0.575 | – | – | – | – | – | met |
| flow_slack_fast | ≥ 0 ns | 0.196 | – | – | – | – | – | met |
| core_area | reported | – | – | – | – | – | 23870 (the bounding box of hs_ota) | reported |
| ready_error | ≤ 0.1 % | 0.005116 | 0.01686 | 0.02749 | 0.002281 | 0.004476 | – | met |
| function_ext_tt (bias_ext=1) | ≥ 0.882, ≤ 0.918 V | 0.9043 | – | – | – | – | – | met |
| wakeup_ext_tt (bias_ext=1) | ≤ 5 us | 4.392 | – | – | – | – | – | met |
| pd_ibias | ≤ 0.1 uA | 3.7e−06 | 1.6e−06 | 5.1e−05 | 0.00017 | 0.00016 | – | met |
| phase_gap | ≥ 2 ns | 8.399 | 10.55 | 13.28 | 7.536 | 9.89 | – | met |
| phase_gap_max | ≤ 15 ns | 8.445 | 10.65 | 13.4 | 7.541 | 9.95 | – | met |
| phase_early | ≥ 1 ns | 2.696 | 4.1 | 3.929 | 2.164 | 3.251 | – | met |
| strobe_lead | ≥ 2 ns | 4.707 | 7.463 | 6.718 | 3.626 | 5.441 | – | met |
| model_gain_tt | ≥ 0.882, ≤ 0.918 V | 0.8978 | – | – | – | – | – | met |
| offset_corners | ≥ −25, ≤ 25 mV | – | −4.161 / −1.796 | 5.066 / 8.233 | 7.161 / 12.97 | 9.25 / 13.84 | – | met |
| phase_gap_mismatch | ≥ 2 ns | 8.202 to 8.411 | 10.29 to 10.58 | – | – | – | – | met |
| strobe_lead_mismatch | ≥ 2 ns | 4.553 to 4.87 | 7.105 to 7.774 | – | – | – | – | met |
| memory | ≥ −0.1, ≤ 0.1 mV | −0.04356 | −0.03512 | −0.03441 | −0.04957 | −0.05407 | – | met |
| memory_2msps (clock_mhz=2) | ≥ −0.1, ≤ 0.1 mV | −0.0555 | −0.06391 | −0.06226 | −0.05287 | −0.07418 | – | met (stretch) |
| offset_supply | ≥ −2, ≤ 2 mV | 1.615 | 1.842 | −1.508 | −1.503 | −1.503 | – | met |
<!-- end of table -->

Every row is met but the noise stretch goal of 0.25 fF, which under this estimate lies near the
floor that the switches on sense, the bench's sources and kT/C set (about 0.25 fF before any OTA
noise, doc/failures/noise-stretch-floor.md).

The memory rows step dC 0.3 µs before S1 opens for the measured sample, which at 2 MS/s is the
start of its phase 1. A proof mass that jumps full scale later in phase 1 leaves more of the step
in that sample. The offset's change over supply (offset_supply) is taken without mismatch at
each corner's process and temperature.

Each drawn block and the whole macro have a configuration of their own (kind analog): KLayout
and Magic DRC, netgen LVS, extraction, and a short bench on the extracted netlist with its real
load. The macro's configuration also checks the LEF with signoff's lef check.

<!-- table blocks -->
Generated by `make tables` (hinge_sense/tables.py) from build/signoff/{hs_ota,hs_switches,hs_bias,hs_phases,hinge_sense_macro}/spec/values.csv of commit 998ac14.

| Block | Row | Limit | tt | ss_cold | ss_hot | ff_hot | ff_hot_1v62 | Other | Status |
|---|---|---|---|---|---|---|---|---|---|
| hs_ota | phase_margin | ≥ 60 deg | 82.3 | 84.59 | 83.56 | 80.46 | 80.44 | – | met |
| hs_switches | sense_leak (temp=105) | ≤ 10 pA | 0.6691 | 2.098 | 2.098 | 0.7946 | 2.131 | – | met |
| hs_bias | bias_startup | ≤ 5 us | 0.09513 | 0.1681 | 0.1476 | 0.06469 | 0.1095 | – | met |
| hs_phases | phase_gap | ≥ 2 ns | 8.014 | 10.3 | 12.94 | 7.194 | 9.558 | – | met |
| hinge_sense_macro | macro_function | ≥ 0.72, ≤ 1.08 V | 0.9041 | 0.7964 | 0.7979 | 1.032 | 1.028 | – | met |
| hinge_sense_macro | macro_area | reported | – | – | – | – | – | 51887 (the bounding box of hinge_sense) | reported |
<!-- end of table -->

## Views and size

These views ship, each built from source by the Makefile; none of the built files is committed.

| View | File | Made by |
|---|---|---|
| LVS netlist | circuit/hinge_sense.spice with circuit/hs_*.spice and build/hs_sequencer.spice | hand-written blocks; the sequencer's from the stock flow's final netlist (`make sequencer`) |
| Layout | build/layout/hinge_sense.gds | `make layout sequencer macro` (gdstk scripts in layout/ and the flow's routed GDS) |
| Abstract | build/layout/hinge_sense.lef | `make macro` |
| Model | model/hs_readout.sv, with parameters printed by the model bench at each corner | hand-written; see "The model" |
| Benches' top level | build/hinge_sense_wired.spice, the LVS netlist with the top cell's wire loads | `make wired` |

<!-- table macro -->
Generated by `make tables` (hinge_sense/tables.py) from build/layout/hinge_sense.lef of commit 998ac14.

The LEF abstract gives a macro of 239.98 × 220.815 µm (52991 µm²) with 18 pins and an obstruction on li1, met1, met2, met4, met3.

| Pin | Direction | Use | Layer | Edge | x (µm) |
|---|---|---|---|---|---|
| vdd | inout | power | met3 | bottom and top | 3.50, 3.50 |
| vss | inout | ground | met3 | bottom and top | 6.30, 6.30 |
| sense | inout | analog | met3 | bottom | 93.60 |
| vr | input | analog | met3 | bottom | 92.00 |
| vref | input | analog | met3 | bottom | 91.20 |
| vout | output | analog | met3 | bottom | 90.40 |
| drive_x | output | analog | met3 | bottom | 89.60 |
| drive_r | output | analog | met3 | bottom | 88.80 |
| ibias | input | analog | met3 | bottom | 63.70 |
| clk | input | signal | met3 | top | 43.73 |
| pd | input | signal | met3 | top | 44.65 |
| count0 | input | signal | met3 | top | 45.57 |
| count1 | input | signal | met3 | top | 46.49 |
| count2 | input | signal | met3 | top | 47.41 |
| count3 | input | signal | met3 | top | 48.33 |
| ready | output | signal | met3 | top | 67.70 |
| bias_ext | input | signal | met3 | top | 66.10 |
| strobe | output | signal | met3 | top | 64.50 |
<!-- end of table -->

<!-- table areas -->
Generated by `make tables` (hinge_sense/tables.py) from build/layout/*.gds of commit 998ac14.

| Cell | Bounding box (µm) | Area (µm²) | Note |
|---|---|---|---|
| hs_ota | 152.58 × 156.44 | 23870 |  |
| hs_switches | 48.18 × 43.62 | 2101 |  |
| hs_bias | 43.83 × 57.46 | 2519 |  |
| hs_phases | 42.47 × 79.79 | 3389 |  |
| hs_sequencer | 50.00 × 48.96 | 2448 | 65 cells with devices, 594.32 µm² of cells, die 50 × 48.96 µm |
| hinge_sense | 234.98 × 220.81 | 51887 |  |
<!-- end of table -->

Most of the OTA is its 27 pF of phase-1 capacitance in four 58 µm plates, which cover every row
but the input pair's. A grounded metal-2 plane lies between the plates and the filtered bias
rows. The switches sit under the OTA's input pair, so sense runs 14.3 µm between the two blocks.
vdd and vss run as two rings (vdd outside) with straps into every block, none over a capacitor's
plates.

![Drawn macro](macro_layout.png)

## For integration

The figures of this section come from `make integrator`, which runs the benches of
integrator/hinge_sense.toml (outside CI) at the five corners on the same extracted blocks as the
sign-off; each table's first line names the run. Every row there is reported and gates nothing.
signoff labels these runs "schematic", but each run's cells are the Magic extractions.

### Supply current, references and digital pins

The supply bench runs the whole circuit at 1 MS/s with dC alternating between −100 and +100 fF,
then holds dC at +100, 0 and −100 fF for a period each to read the charge that each reference
pin gives up in a sample, then enters power-down with the clock running and then stopped. Peaks
are read from an ideal supply with 1 ns edges on the bench's drivers: the instantaneous peak at
the simulator's time points, and the largest 10 ns average, which is what local decoupling must
supply. Charge is positive when drawn from the pin. vr gives up about 2 pC a sample whatever dC
is, the charge of C_X and C_R and the drive switches; vref's charge follows dC.

The digital inputs are read through each pin's first cells on their own (DC sweep in 1 mV steps):
VIL is where a receiver's output has moved by 10% of its swing and VIH where it is within 10% of
its final level, the lowest VIL and highest VIH of a pin's receivers. Input capacitance is the
larger of the pin held low and high, at 1 MHz on the whole macro, top-level wiring included.

<!-- table integrator-supply -->
Generated by `make tables` (hinge_sense/tables.py) from build/integrator/supply/spec/values.csv of commit 883190f.

| Row | Figure | Unit | tt | ss_cold | ss_hot | ff_hot | ff_hot_1v62 |
|---|---|---|---|---|---|---|---|
| supply_current | mean vdd current at 1 MS/s, dC alternating between -100 and +100 fF, over two periods after ready | uA | 756.7 | 547.4 | 732.4 | 1038 | 952.6 |
| supply_peak | instantaneous peak of the vdd current at 1 MS/s, at the simulator's time points (5 ns at most, far shorter on edges), from an ideal supply | mA | 1.578 | 0.9858 | 1.203 | 2.254 | 1.72 |
| supply_peak_10ns | largest 10 ns average of the vdd current at 1 MS/s, the current that decoupling must supply | mA | 0.8918 | 0.6501 | 0.8386 | 1.215 | 1.091 |
| supply_ibias | current into the ibias pin at 1 MS/s, from a 10 uA PMOS source | uA | 9.957 | 9.903 | 9.927 | 10 | 9.94 |
| pd_supply | mean vdd current in power-down with the clock running, ibias not included | uA | 0.2252 | 0.1952 | 0.2107 | 0.3971 | 0.298 |
| pd_supply_peak | instantaneous peak of the vdd current in power-down with the clock running | uA | 326.0 | 205.8 | 203.2 | 477.2 | 291.7 |
| pd_supply_peak_10ns | largest 10 ns average of the vdd current in power-down with the clock running | uA | 11.74 | 10.33 | 10.99 | 13.41 | 11.01 |
| stop_supply | mean vdd current in power-down with the clock stopped low | nA | 1.566 | 0.915 | 7.482 | 138.9 | 93.12 |
| stop_supply_peak | instantaneous peak of the vdd current in power-down with the clock stopped low | nA | 1.572 | 0.9152 | 7.487 | 138.9 | 93.13 |
| stop_supply_peak_10ns | largest 10 ns average of the vdd current in power-down with the clock stopped low | nA | 1.572 | 0.9152 | 7.487 | 138.9 | 93.13 |
| pd_ibias_clocked | current into the ibias pin in power-down with the clock running, from a 10 uA PMOS source | pA | 3.698 | 1.622 | 50.92 | 173.0 | 160.1 |
| vr_charge_pos | charge drawn from vr in one clock period after ready, dC held at +100 fF (negative: returned to the pin) | fC | 1975 | 1947 | 1998 | 2015 | 2051 |
| vr_charge_zero | charge drawn from vr in one clock period after ready, dC held at 0 fF (negative: returned to the pin) | fC | 1976 | 1948 | 1999 | 2015 | 2052 |
| vr_charge_neg | charge drawn from vr in one clock period after ready, dC held at -100 fF (negative: returned to the pin) | fC | 1976 | 1948 | 1999 | 2015 | 2050 |
| vr_current | mean current drawn from vr at 1 MS/s, the largest of dC = +100, 0 and -100 fF held | uA | 1.976 | 1.948 | 1.999 | 2.015 | 2.052 |
| vref_charge_pos | charge drawn from vref in one clock period after ready, dC held at +100 fF (negative: returned to the pin) | fC | −96.58 | −95.64 | −94.47 | −99.71 | −97.49 |
| vref_charge_zero | charge drawn from vref in one clock period after ready, dC held at 0 fF (negative: returned to the pin) | fC | 8.892 | 7.364 | 8.747 | 8.527 | 11.95 |
| vref_charge_neg | charge drawn from vref in one clock period after ready, dC held at -100 fF (negative: returned to the pin) | fC | 112.7 | 109.0 | 112.2 | 114.4 | 119.5 |
| vref_current | mean current drawn from vref at 1 MS/s, the largest of dC = +100, 0 and -100 fF held | uA | 0.1127 | 0.109 | 0.1122 | 0.1144 | 0.1195 |
| vil_clk | highest clk level that every first cell reads as low: its output 10% of its swing away from the low-input level, DC | V | 0.8186 | 0.7091 | 0.7782 | 0.9193 | 0.7771 |
| vih_clk | lowest clk level that every first cell reads as high: its output within 10% of its swing of the high-input level, DC | V | 0.8237 | 0.7117 | 0.7819 | 0.9423 | 0.7895 |
| cin_clk | capacitance of the clk pin at 1 MHz, the larger of the pin held low and held high, other inputs static | fF | 10.13 | 10.11 | 10.09 | 10.16 | 10.14 |
| vil_pd | highest pd level that every first cell reads as low: its output 10% of its swing away from the low-input level, DC | V | 0.7288 | 0.6357 | 0.6996 | 0.7981 | 0.6707 |
| vih_pd | lowest pd level that every first cell reads as high: its output within 10% of its swing of the high-input level, DC | V | 0.9499 | 0.8273 | 0.9146 | 1.117 | 0.926 |
| cin_pd | capacitance of the pd pin at 1 MHz, the larger of the pin held low and held high, other inputs static | fF | 104.4 | 104.4 | 103.9 | 104.6 | 104.1 |
| vil_count0 | highest count0 level that every first cell reads as low: its output 10% of its swing away from the low-input level, DC | V | 0.8261 | 0.7141 | 0.7851 | 0.9401 | 0.7911 |
| vih_count0 | lowest count0 level that every first cell reads as high: its output within 10% of its swing of the high-input level, DC | V | 0.8269 | 0.7149 | 0.7859 | 0.9409 | 0.7919 |
| cin_count0 | capacitance of the count0 pin at 1 MHz, the larger of the pin held low and held high, other inputs static | fF | 5.112 | 5.103 | 5.089 | 5.128 | 5.116 |
| vil_count1 | highest count1 level that every first cell reads as low: its output 10% of its swing away from the low-input level, DC | V | 0.8261 | 0.7141 | 0.7851 | 0.9401 | 0.7911 |
| vih_count1 | lowest count1 level that every first cell reads as high: its output within 10% of its swing of the high-input level, DC | V | 0.8269 | 0.7149 | 0.7859 | 0.9409 | 0.7919 |
| cin_count1 | capacitance of the count1 pin at 1 MHz, the larger of the pin held low and held high, other inputs static | fF | 6.18 | 6.171 | 6.157 | 6.196 | 6.184 |
| vil_count2 | highest count2 level that every first cell reads as low: its output 10% of its swing away from the low-input level, DC | V | 0.8261 | 0.7141 | 0.7851 | 0.9401 | 0.7911 |
| vih_count2 | lowest count2 level that every first cell reads as high: its output within 10% of its swing of the high-input level, DC | V | 0.8269 | 0.7149 | 0.7859 | 0.9409 | 0.7919 |
| cin_count2 | capacitance of the count2 pin at 1 MHz, the larger of the pin held low and held high, other inputs static | fF | 5.184 | 5.174 | 5.16 | 5.2 | 5.188 |
| vil_count3 | highest count3 level that every first cell reads as low: its output 10% of its swing away from the low-input level, DC | V | 0.8261 | 0.7141 | 0.7851 | 0.9401 | 0.7911 |
| vih_count3 | lowest count3 level that every first cell reads as high: its output within 10% of its swing of the high-input level, DC | V | 0.8269 | 0.7149 | 0.7859 | 0.9409 | 0.7919 |
| cin_count3 | capacitance of the count3 pin at 1 MHz, the larger of the pin held low and held high, other inputs static | fF | 5.799 | 5.79 | 5.776 | 5.815 | 5.803 |
| vil_bias_ext | highest bias_ext level that every first cell reads as low: its output 10% of its swing away from the low-input level, DC | V | 0.7288 | 0.6357 | 0.6996 | 0.7981 | 0.6707 |
| vih_bias_ext | lowest bias_ext level that every first cell reads as high: its output within 10% of its swing of the high-input level, DC | V | 0.7476 | 0.6474 | 0.7189 | 0.8754 | 0.6968 |
| cin_bias_ext | capacitance of the bias_ext pin at 1 MHz, the larger of the pin held low and held high, other inputs static | fF | 48.64 | 49.51 | 47.73 | 47.75 | 47.74 |
<!-- end of table -->

The sequencer's hold-fix buffers are clkdlybuf4s50_1 cells. The flow used to pick
dlygate4sd3_1, whose long-channel hvt PMOS (W = 0.42, L = 0.5 µm) leaks about 0.5 µA in the kit's
ss model at 105 C, so the macro took 1.2 µA in power-down there; that cell is now on the flow's
don't-use list (doc/failures/sequencer-hold-gate-leak.md).

### Loads and overrange

The next stage in every bench is a transmission gate onto 1 pF. The settling error of the 400 ns
phase 2 stays within the settling row's 0.1% with up to 48 pF more on vout at every corner, and
64 pF misses it at ss_cold and ss_hot. The phase_margin row is met with the next stage alone; with
48 pF more on vout the phase-2 margin falls below 60 degrees at every corner. strobe keeps its 2 ns
lead over the phase-2 switches with up to 0.5 pF on it at every corner (ff_hot sets the limit);
ready settles within 61 ns of its clock edge with 2 pF on it, against the 1 µs period.

For dC beyond full scale the output follows the transfer until vout clips at the rails (vdd and
0 V). After one sample at ±300 fF, or three at ±120, ±150 or ±200 fF, the next in-range sample,
at full scale of the other sign, is back within 0.1% of full scale at every corner, so recovery
takes one sample.

<!-- table integrator-loads -->
Generated by `make tables` (hinge_sense/tables.py) from build/integrator/loads/spec/values.csv of commit 883190f.

| Row | Figure | Unit | tt | ss_cold | ss_hot | ff_hot | ff_hot_1v62 |
|---|---|---|---|---|---|---|---|
| vout_load_settling (vout_load_pf=32) | error of a 0.45 V output step at the end of a 400 ns phase 2 with vout_load_pf on vout, worst of both polarities | % | 0.002257 | 0.009321 | 0.02173 | 0.005071 | 0.02317 |
| vout_load_settling (vout_load_pf=48) | error of a 0.45 V output step at the end of a 400 ns phase 2 with vout_load_pf on vout, worst of both polarities | % | 0.006806 | 0.02981 | 0.05861 | 0.01256 | 0.01579 |
| vout_load_settling (vout_load_pf=64) | error of a 0.45 V output step at the end of a 400 ns phase 2 with vout_load_pf on vout, worst of both polarities | % | 0.08914 | 0.3187 | 0.172 | 0.02688 | 0.09005 |
| strobe_load_lead (strobe_load_pf=0) | strobe falls ahead of the first phase-2 switch opening, with strobe_load_pf on strobe | ns | 4.707 | 7.463 | 6.718 | 3.626 | 5.441 |
| strobe_load_lead (strobe_load_pf=0.1) | strobe falls ahead of the first phase-2 switch opening, with strobe_load_pf on strobe | ns | 4.384 | 7.076 | 6.256 | 3.341 | 5.072 |
| strobe_load_lead (strobe_load_pf=0.2) | strobe falls ahead of the first phase-2 switch opening, with strobe_load_pf on strobe | ns | 4.111 | 6.771 | 5.848 | 3.085 | 4.754 |
| strobe_load_lead (strobe_load_pf=0.3) | strobe falls ahead of the first phase-2 switch opening, with strobe_load_pf on strobe | ns | 3.835 | 6.453 | 5.438 | 2.829 | 4.435 |
| strobe_load_lead (strobe_load_pf=0.5) | strobe falls ahead of the first phase-2 switch opening, with strobe_load_pf on strobe | ns | 3.278 | 5.822 | 4.614 | 2.316 | 3.785 |
| strobe_load_lead (strobe_load_pf=0.7) | strobe falls ahead of the first phase-2 switch opening, with strobe_load_pf on strobe | ns | 2.726 | 5.182 | 3.8 | 1.807 | 3.142 |
| strobe_load_lead (strobe_load_pf=1) | strobe falls ahead of the first phase-2 switch opening, with strobe_load_pf on strobe | ns | 1.893 | 4.236 | 2.559 | 1.038 | 2.176 |
| strobe_load_lead (strobe_load_pf=2) | strobe falls ahead of the first phase-2 switch opening, with strobe_load_pf on strobe | ns | −0.8763 | 1.053 | −1.536 | −1.514 | −1.04 |
| strobe_load_rise (strobe_load_pf=0) | strobe's 10-90% rise with strobe_load_pf on strobe | ns | 0.172 | 0.2302 | 0.2487 | 0.1565 | 0.2177 |
| strobe_load_rise (strobe_load_pf=0.1) | strobe's 10-90% rise with strobe_load_pf on strobe | ns | 0.9342 | 1.441 | 1.206 | 0.7326 | 0.9905 |
| strobe_load_rise (strobe_load_pf=0.2) | strobe's 10-90% rise with strobe_load_pf on strobe | ns | 1.709 | 2.702 | 2.2 | 1.325 | 1.806 |
| strobe_load_rise (strobe_load_pf=0.3) | strobe's 10-90% rise with strobe_load_pf on strobe | ns | 2.542 | 3.903 | 3.212 | 1.937 | 2.632 |
| strobe_load_rise (strobe_load_pf=0.5) | strobe's 10-90% rise with strobe_load_pf on strobe | ns | 4.142 | 6.419 | 5.258 | 3.15 | 4.282 |
| strobe_load_rise (strobe_load_pf=0.7) | strobe's 10-90% rise with strobe_load_pf on strobe | ns | 5.7 | 8.884 | 7.257 | 4.358 | 5.931 |
| strobe_load_rise (strobe_load_pf=1) | strobe's 10-90% rise with strobe_load_pf on strobe | ns | 8.057 | 12.59 | 10.28 | 6.201 | 8.431 |
| strobe_load_rise (strobe_load_pf=2) | strobe's 10-90% rise with strobe_load_pf on strobe | ns | 15.93 | 24.96 | 20.36 | 12.29 | 16.68 |
| strobe_load_fall (strobe_load_pf=0) | strobe's 90-10% fall with strobe_load_pf on strobe | ns | 0.1314 | 0.1553 | 0.1952 | 0.1231 | 0.1527 |
| strobe_load_fall (strobe_load_pf=0.1) | strobe's 90-10% fall with strobe_load_pf on strobe | ns | 0.6299 | 0.7079 | 0.9516 | 0.6018 | 0.7503 |
| strobe_load_fall (strobe_load_pf=0.2) | strobe's 90-10% fall with strobe_load_pf on strobe | ns | 1.142 | 1.26 | 1.73 | 1.092 | 1.353 |
| strobe_load_fall (strobe_load_pf=0.3) | strobe's 90-10% fall with strobe_load_pf on strobe | ns | 1.644 | 1.819 | 2.503 | 1.586 | 1.994 |
| strobe_load_fall (strobe_load_pf=0.5) | strobe's 90-10% fall with strobe_load_pf on strobe | ns | 2.695 | 2.964 | 4.071 | 2.571 | 3.235 |
| strobe_load_fall (strobe_load_pf=0.7) | strobe's 90-10% fall with strobe_load_pf on strobe | ns | 3.712 | 4.115 | 5.644 | 3.566 | 4.452 |
| strobe_load_fall (strobe_load_pf=1) | strobe's 90-10% fall with strobe_load_pf on strobe | ns | 5.263 | 5.824 | 8.023 | 5.058 | 6.319 |
| strobe_load_fall (strobe_load_pf=2) | strobe's 90-10% fall with strobe_load_pf on strobe | ns | 10.47 | 11.51 | 15.91 | 10.07 | 12.55 |
| ready_load_settled (ready_load_pf=0.1) | clk rising to ready above 90% of vdd, within the 1 us period, with ready_load_pf on ready | ns | 4.159 | 7.123 | 5.879 | 3.401 | 4.294 |
| ready_load_settled (ready_load_pf=0.5) | clk rising to ready above 90% of vdd, within the 1 us period, with ready_load_pf on ready | ns | 10.86 | 18.48 | 14.79 | 9.053 | 11.32 |
| ready_load_settled (ready_load_pf=2) | clk rising to ready above 90% of vdd, within the 1 us period, with ready_load_pf on ready | ns | 35.86 | 61.09 | 48.21 | 30.25 | 37.76 |
| ready_load_delay (ready_load_pf=0.1) | clk rising to ready rising, at half vdd, with ready_load_pf on ready | ns | 2.616 | 4.64 | 3.823 | 2.12 | 2.7 |
| ready_load_delay (ready_load_pf=0.5) | clk rising to ready rising, at half vdd, with ready_load_pf on ready | ns | 5.553 | 9.992 | 7.757 | 4.69 | 5.838 |
| ready_load_delay (ready_load_pf=2) | clk rising to ready rising, at half vdd, with ready_load_pf on ready | ns | 16.57 | 30.05 | 22.5 | 14.32 | 17.59 |
| ready_load_rise (ready_load_pf=0.1) | ready's 10-90% rise with ready_load_pf on ready | ns | 2.513 | 4.241 | 3.352 | 2.132 | 2.635 |
| ready_load_rise (ready_load_pf=0.5) | ready's 10-90% rise with ready_load_pf on ready | ns | 8.667 | 14.6 | 11.53 | 7.305 | 9.083 |
| ready_load_rise (ready_load_pf=2) | ready's 10-90% rise with ready_load_pf on ready | ns | 31.62 | 53.45 | 42.18 | 26.71 | 33.33 |
| ready_load_clear (ready_load_pf=0.1) | pd rising to ready falling, at half vdd, with ready_load_pf on ready | ns | 3.091 | 5.118 | 4.887 | 2.321 | 3.144 |
| ready_load_clear (ready_load_pf=0.5) | pd rising to ready falling, at half vdd, with ready_load_pf on ready | ns | 5.142 | 7.887 | 8.253 | 4.006 | 5.153 |
| ready_load_clear (ready_load_pf=2) | pd rising to ready falling, at half vdd, with ready_load_pf on ready | ns | 12.87 | 18.31 | 20.89 | 10.35 | 12.72 |
| ready_load_fall (ready_load_pf=0.1) | ready's 90-10% fall with ready_load_pf on ready | ns | 1.609 | 2.091 | 2.687 | 1.383 | 1.644 |
| ready_load_fall (ready_load_pf=0.5) | ready's 90-10% fall with ready_load_pf on ready | ns | 5.514 | 7.209 | 9.18 | 4.713 | 5.616 |
| ready_load_fall (ready_load_pf=2) | ready's 90-10% fall with ready_load_pf on ready | ns | 20.3 | 26.34 | 33.67 | 17.27 | 20.56 |
| overrange_vout_pos_120 | vout at strobe's fall for dC = +120 fF | V | 1.438 | 1.372 | 1.381 | 1.524 | 1.522 |
| overrange_held_pos_120 | next stage's held sample for dC = +120 fF | V | 1.442 | 1.375 | 1.385 | 1.53 | 1.528 |
| overrange_vout_pos_150 | vout at strobe's fall for dC = +150 fF | V | 1.572 | 1.491 | 1.499 | 1.673 | 1.601 |
| overrange_held_pos_150 | next stage's held sample for dC = +150 fF | V | 1.578 | 1.495 | 1.504 | 1.68 | 1.608 |
| overrange_vout_pos_200 | vout at strobe's fall for dC = +200 fF | V | 1.775 | 1.608 | 1.607 | 1.89 | 1.607 |
| overrange_held_pos_200 | next stage's held sample for dC = +200 fF | V | 1.782 | 1.612 | 1.613 | 1.897 | 1.613 |
| overrange_vout_pos_300 | vout at strobe's fall for dC = +300 fF | V | 1.793 | 1.612 | 1.61 | 1.972 | 1.609 |
| overrange_held_pos_300 | next stage's held sample for dC = +300 fF | V | 1.8 | 1.616 | 1.616 | 1.98 | 1.615 |
| overrange_vout_neg_120 | vout at strobe's fall for dC = -120 fF | V | 0.3591 | 0.421 | 0.4294 | 0.294 | 0.2951 |
| overrange_held_neg_120 | next stage's held sample for dC = -120 fF | V | 0.3574 | 0.4198 | 0.428 | 0.2916 | 0.2934 |
| overrange_vout_neg_150 | vout at strobe's fall for dC = -150 fF | V | 0.225 | 0.3021 | 0.3107 | 0.1455 | 0.1473 |
| overrange_held_neg_150 | next stage's held sample for dC = -150 fF | V | 0.2229 | 0.3007 | 0.3091 | 0.1426 | 0.1451 |
| overrange_vout_neg_200 | vout at strobe's fall for dC = -200 fF | V | 0.01975 | 0.1068 | 0.1183 | −0.001302 | −0.00087 |
| overrange_held_neg_200 | next stage's held sample for dC = -200 fF | V | 0.017 | 0.1049 | 0.1161 | −0.004624 | −0.003503 |
| overrange_vout_neg_300 | vout at strobe's fall for dC = -300 fF | V | −0.00119 | −0.00041 | −0.00093 | −0.00073 | −0.00036 |
| overrange_held_neg_300 | next stage's held sample for dC = -300 fF | V | −0.004 | −0.002695 | −0.003468 | −0.004073 | −0.003013 |
| overrange_recovery_pos_1 | samples at -100 fF after one at +300 fF until one is within 0.1% of full scale of the value before (1: the first is) | samples | 1 | 1 | 1 | 1 | 1 |
| overrange_recovery_pos_3 | samples at -100 fF after +120, +150 and +200 fF until one is within 0.1% of full scale of the value before (1: the first is) | samples | 1 | 1 | 1 | 1 | 1 |
| overrange_recovery_neg_1 | samples at +100 fF after one at -300 fF until one is within 0.1% of full scale of the value before (1: the first is) | samples | 1 | 1 | 1 | 1 | 1 |
| overrange_recovery_neg_3 | samples at +100 fF after -120, -150 and -200 fF until one is within 0.1% of full scale of the value before (1: the first is) | samples | 1 | 1 | 1 | 1 | 1 |
| overrange_recovery | most samples to come back within 0.1% of full scale after an overrange, both signs | samples | 1 | 1 | 1 | 1 | 1 |
<!-- end of table -->

### Sensor range and gain scaling

Every row of the sign-off runs the specification's sensor: C_X = C_R = 1 pF, with 0.3 pF of
parasitic capacitance on sense, both typed once in benches/lib/bench_parts.spice. The sensor
rows below run the noise estimate over C_X = C_R of 0.5, 1 and 1.5 pF and 0.1, 0.3 and 1 pF on
sense, and the settling error and span at the two ends of that range, the least and the most
capacitance on sense, which bound the feedback factor. Settling stays well inside its 0.1% over
the whole range. The noise row's 0.4 fF holds for electrodes up to 1 pF at every parasitic; with
1.5 pF electrodes the estimate reaches 0.4 fF, since kT/C of the sensor and the noise gain
C_sense/C2 both grow with it.

The gain is dC·V_R/C2, about 4.5 mV/fF with the nominal 0.9 V and 200 fF. It scales with V_R,
which the gain rows run at 0.8 and 1.0 V, and inversely with C2, which follows the MIM corner
(gain_c2, the noise bench's C2 at each corner). The spans of held lie 0.07 to 0.55% above
200 fF·V_R/C2 at every corner and drive, most of it the next stage's own charge, except at
ff_hot_1v62 with vr = 1.0 V, 0.69% below, where the top of the 1.13 V span comes within reach of
the 1.62 V supply and compresses it.

<!-- table integrator-sensor -->
Generated by `make tables` (hinge_sense/tables.py) from build/integrator/sensor/spec/values.csv of commit 883190f.

| Row | Figure | Unit | tt | ss_cold | ss_hot | ff_hot | ff_hot_1v62 |
|---|---|---|---|---|---|---|---|
| range_noise (sensor_electrode_ff=500 sensor_parasitic_ff=100 temp=105) | input-referred noise at 105 C over C_X = C_R = 0.5 to 1.5 pF and 0.1 to 1 pF on sense | fF | 0.2319 | 0.2282 | 0.2282 | 0.2323 | 0.2296 |
| range_noise (sensor_electrode_ff=500 sensor_parasitic_ff=300 temp=105) | input-referred noise at 105 C over C_X = C_R = 0.5 to 1.5 pF and 0.1 to 1 pF on sense | fF | 0.2379 | 0.2326 | 0.2326 | 0.2392 | 0.2354 |
| range_noise (sensor_electrode_ff=500 sensor_parasitic_ff=1000 temp=105) | input-referred noise at 105 C over C_X = C_R = 0.5 to 1.5 pF and 0.1 to 1 pF on sense | fF | 0.262 | 0.2523 | 0.2523 | 0.2658 | 0.259 |
| range_noise (sensor_electrode_ff=1000 sensor_parasitic_ff=100 temp=105) | input-referred noise at 105 C over C_X = C_R = 0.5 to 1.5 pF and 0.1 to 1 pF on sense | fF | 0.3199 | 0.3144 | 0.3144 | 0.3212 | 0.3181 |
| range_noise (sensor_electrode_ff=1000 sensor_parasitic_ff=300 temp=105) | input-referred noise at 105 C over C_X = C_R = 0.5 to 1.5 pF and 0.1 to 1 pF on sense | fF | 0.3205 | 0.3133 | 0.3133 | 0.323 | 0.3186 |
| range_noise (sensor_electrode_ff=1000 sensor_parasitic_ff=1000 temp=105) | input-referred noise at 105 C over C_X = C_R = 0.5 to 1.5 pF and 0.1 to 1 pF on sense | fF | 0.3331 | 0.3215 | 0.3215 | 0.3384 | 0.331 |
| range_noise (sensor_electrode_ff=1500 sensor_parasitic_ff=100 temp=105) | input-referred noise at 105 C over C_X = C_R = 0.5 to 1.5 pF and 0.1 to 1 pF on sense | fF | 0.4062 | 0.3997 | 0.3997 | 0.408 | 0.4052 |
| range_noise (sensor_electrode_ff=1500 sensor_parasitic_ff=300 temp=105) | input-referred noise at 105 C over C_X = C_R = 0.5 to 1.5 pF and 0.1 to 1 pF on sense | fF | 0.4012 | 0.3928 | 0.3928 | 0.4044 | 0.4001 |
| range_noise (sensor_electrode_ff=1500 sensor_parasitic_ff=1000 temp=105) | input-referred noise at 105 C over C_X = C_R = 0.5 to 1.5 pF and 0.1 to 1 pF on sense | fF | 0.4022 | 0.3889 | 0.3889 | 0.4087 | 0.4011 |
| range_settling_small (memory_run=0 sensor_electrode_ff=500 sensor_parasitic_ff=100) | settling error at the end of a 400 ns phase 2, C_X = C_R = 0.5 pF, 0.1 pF on sense | % | 0.009572 | 0.01811 | 0.02358 | 0.009881 | 0.03124 |
| range_settling_large (memory_run=0 sensor_electrode_ff=1500 sensor_parasitic_ff=1000) | settling error at the end of a 400 ns phase 2, C_X = C_R = 1.5 pF, 1 pF on sense | % | 0.006543 | 0.01828 | 0.02301 | 0.01183 | 0.01922 |
| range_span_large (sensor_electrode_ff=1500 sensor_parasitic_ff=1000) | output span from dC = -100 to +100 fF, C_X = C_R = 1.5 pF, 1 pF on sense | V | 0.9032 | 0.7954 | 0.797 | 1.031 | 1.026 |
| gain_vr (vr=0.8) | output span from dC = -100 to +100 fF with the drive reference vr at 0.8 and 1.0 V | V | 0.804 | 0.7081 | 0.7096 | 0.9182 | 0.9162 |
| gain_vr (vr=1.0) | output span from dC = -100 to +100 fF with the drive reference vr at 0.8 and 1.0 V | V | 1.005 | 0.885 | 0.8865 | 1.147 | 1.134 |
| gain_c2 | C2 at 1 MHz in phase 2, from the noise bench's fixture | fF | 200.0 | 226.6 | 226.6 | 175.2 | 175.2 |
<!-- end of table -->

## The model

model/hs_readout.sv is a real-number SystemVerilog model of one sample under the sequencer's RTL.
It predicts vout as strobe begins to fall, the value that the next stage then holds. In phase 2
the charge dC·V_R moves onto C2, and the OTA's finite gain leaves an input error e(x) on sense for
an output move x, which all of the sense capacitance C2/β holds:

    C2 · x = dC · V_R − (C2 / β) · e(x),   e(x) = (x + k2·x² + k3·x³) / A0,   A0 = T / β
    Vo = vref + v_os + x,  settled from vref as 1 − exp(−T2 / τ)

T is the phase-2 loop gain and β the feedback factor, T2 is the time from phase 2 closing to
strobe falling, which follows the clock, and a noise term adds kT/C of C2, C_X and C_R and the
OTA's phase-1 and phase-2 noise from seeded Gaussians.

The model bench (`model`) takes each parameter at the corner it runs at from a block run other
than the transfer it is compared with, then runs the model over the inl bench's 11 steps and
compares it with the transistors' vout in that inl run, read 2 ns before strobe's mid-swing
crossing, since at the crossing the next stage's switch has already kicked vout by up to 1.3 mV. The table gives the
parameters with the bench that made each, and the agreement.

<!-- table model -->
Generated by `make tables` (hinge_sense/tables.py) from build/signoff/hinge_sense/spec/model/*/command.log of commit 998ac14.

| Parameter | Bench | tt | ss_cold | ss_hot | ff_hot | ff_hot_1v62 |
|---|---|---|---|---|---|---|
| C2 (fF) | noise: the switches' fixture at 1 MHz | 200.0 | 226.6 | 226.6 | 175.2 | 175.2 |
| phase-2 feedback factor | loop: sense over vout at 100 Hz | 0.05605 | 0.06509 | 0.0655 | 0.04974 | 0.05245 |
| phase-2 loop gain (V/V) | loop: at 100 Hz | 415.1 | 377.9 | 383.6 | 353.1 | 267.6 |
| OTA open-loop gain at the zero level (dB), a check | open_loop: DC sweep | 77.47 | 75.38 | 75.6 | 77.28 | 74.32 |
| OTA input against output move, second order (1/V) | open_loop: DC sweep | −0.007269 | 0.1284 | 0.1073 | −0.1598 | 0.07506 |
| third order (1/V²) | open_loop: DC sweep | 0.3946 | 0.4258 | 0.7898 | 0.6741 | 0.7223 |
| offset of vout at dC = 0 (mV) | offset: vout 2 ns before strobe falls | −0.8054 | −2.574 | 5.806 | 9.294 | 9.515 |
| effective time constant (ns) | settle: error at the end of phase 2 | 39.36 | 38.68 | 42.86 | 35.38 | 41.65 |
| main-pole time constant (ns), a check | settle: phase-2 step | 12.21 | 14.18 | 14.54 | 11.6 | 12.97 |
| phase_req falling to phase 2 (ns) | settle: phase-2 step | 23.41 | 32.58 | 35.41 | 19.65 | 26.98 |
| phase_req rising to strobe falling (ns) | settle: phase-2 step | 0.6909 | 1.012 | 1.024 | 0.5429 | 0.732 |
| sense capacitance in phase 2 (fF) | noise: C2 over the divider at 1 MHz | 2996 | 3119 | 3044 | 2965 | 3008 |
| OTA noise held on sense, phase 1 (µV rms) | noise: phase-1 .noise | 70.41 | 54.05 | 75.77 | 81.95 | 78.86 |
| OTA noise at vout, phase 2 (µV rms) | noise: phase-2 .noise | 526.9 | 434.0 | 534.7 | 677.5 | 689.0 |
| C_X + C_R (fF) | bench parts | 2000 | 2000 | 2000 | 2000 | 2000 |
| model's span of vout (V) | model | 0.8978 | 0.7922 | 0.792 | 1.024 | 1.023 |
| transistors' span of vout (V) | inl | 0.898 | 0.7923 | 0.7923 | 1.024 | 1.023 |
| model against transistors, worst step (mV) | model and inl | 0.09778 | 0.1074 | 0.178 | 0.2426 | 0.2783 |
| next stage's own charge on held at −100 fF (mV) | inl: held less vout | −2.805 | −2.017 | −2.035 | −3.473 | −2.339 |
| next stage's own charge on held at +100 fF (mV) | inl: held less vout | 3.517 | 2.19 | 3.703 | 4.917 | 5.668 |
<!-- end of table -->

C2 is the current through the switches' C2 path at 1 MHz in a copy of hs_switches held in
phase 2, so it carries the block's own wiring across C2; it reads the same at 100 kHz and 10 MHz.
β and T are read at 100 Hz, where the hold inductor of the loop bench and the OTA's dominant pole
(near 25 kHz at tt) are both negligible. β at 100 Hz is lower than the noise bench's divider at
1 MHz (0.056 against 0.067 at tt), and the step between the two lies between 10 and 100 kHz,
near the OTA's dominant pole; the model takes the loop bench's value together with its loop gain. The shape k2, k3 is a
least-squares fit of the OTA's input against vout over ±0.5 V about the output at dC = 0, from a
DC sweep of sense in phase 2 (benches/open_loop.sp), and the gain it gives at that level is
printed beside T/β as a check. v_os is vout 2 ns before strobe's fall less vref in the offset
bench. τ is the first-order time constant that leaves the settle bench's error at the end of the
400 ns phase 2; the main-pole τ is printed as a check. The sensor's C_X + C_R comes from the
benches' own parts (benches/lib/bench_parts.spice), as does the full scale of the sweep.

The next stage's own charge is not part of the model. The bench's sampler (a transmission gate
onto 1 pF) moves held from vout by the amounts in the table's last two lines, and every held
figure of the rows, inl and convert among them, includes it.

The loop does not settle as one pole. It reaches 0.1% within about 100 ns on a main pole of 12
to 15 ns, then sits on a slow tail near 0.01% at tt that decays through the rest of phase 2
(plot below). The model's single τ is set to carry the error at 1 MS/s, so for a shorter phase 2
it overstates the settling error and for a longer one it understates it.

Two records use the model, with parameters from the model bench at every corner. Both were made
on the first release's circuits and an earlier form of the model (commits 00d44f4 and c67a695)
and have not been run again:

- doc/linearity.md (`make linearity`): 201 steps over ±100 fF.
- doc/noise_record.md (`make noise-record`): 2^20 samples at dC = 0 and 105 C. The record's rms
  lay within 0.2% of the noise row's estimate at every corner.

## The sequencer

hs_sequencer is a block of sky130_fd_sc_hd cells from the stock flow, clock tree and port
buffers included (its cell count and area are in "Views and size"). pd resets it
asynchronously; after pd falls, the first falling edge of clk arms it, and the next rising edge
releases it. ready rises at the rising edge max(count, 3) − 1 periods after the release edge,
and the first phase 2 begins at the falling edge after that.

| count | ready rises after pd falls | first valid sample after pd falls (1 MS/s) |
|---|---|---|
| 0 to 3 | 2.4 to 3.4 µs | 3.4 to 4.4 µs |
| 15 | 14.4 to 15.4 µs | 15.4 to 16.4 µs |

The range is set by where pd falls in the clock period. With count = 3 the analog core has
settled before the first valid sample at every corner (rows wakeup and ready_error). The
seqbench bench checks this timing on the RTL and on the flow's final netlist with the kit's Verilog
models: every count from 0 to 15, with counts 0 to 2 compared edge for edge with a second
sequencer held at count 3, pd falling mid-phase and within 0, 1 and 3 ns of both clock edges,
pd glitches of 50 to 390 ns in both directions, and phase_req free of any pulse shorter than its
clock phase. Its reset test starts every register unknown. The seqflow bench takes the block
through the stock OpenROAD flow on sky130hd, routed, with a 500 ns clock (300 ns high, the 2 MS/s
phases), 5% derate and the pd recovery and removal checks. Its rows in "Performance" are hold
slacks, the worse of the two. Setup slack is 148.2 ns at the slow corner and 149.3 ns at the
fast one (build/flow/checks/timing_slow.log and timing_fast.log of the CI run). The flow's LVS
(`make lvs`) fails as installed and is not run; the routed block is matched by signoff's
extraction (Magic and netgen) against its SPICE, alone and in the macro.

The reset test has one case kept as a listed miss. With clk stopped low from power-up and pd
falling before the clock first runs, the netlist's outputs read X after the clock starts (175
samples, RTL clean). The falling-edge gate's latch has never been open, and the kit's flop model
turns armed to X when its reset lifts under an X clock, though a static clock pin cannot clock
it. The figure is printed as unknown_outputs_late_clock and is not part of logic_reset. We
recommend running clk while pd is high, as the power-down row does.

## Plots

The plots are made by `make datasheet` from one `signoff sim` run of the inl, settle, noise and
wake benches at tt, on the extracted blocks of the drawn macro, into build/datasheet (the checkout
at commit 883190f with a clean tree). The transfer plot shows held, the next stage's sample.

![Transfer and INL](transfer_inl.png)

![Phase-2 settling step](settling.png)

![Noise estimate by contribution](noise_terms.png)

![Wake-up](wake.png)
