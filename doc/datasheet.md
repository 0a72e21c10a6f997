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

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, ground |
| clk | input | sample clock, 1 MHz; high 600 ns (phase 1), low 400 ns (phase 2) |
| pd | input | power-down, high = off, asynchronous; must be high while vdd ramps (the sequencer's only reset) |
| count0 to count3 | input | wake-up hold of max(count, 3) clock periods of phase 1 after pd falls, so counts 0 to 2 hold it as long as 3 does. At 2 MS/s the count must be 6 or more, since the analog core needs about 3 µs after power-down. Static while pd is low |
| ready | output | rises at the clock edge that ends the hold; the sample at the end of the next phase 2 is the first valid one (count of 3 or more at 1 MS/s) |
| bias_ext | input | 0 = internal beta multiplier, 1 = external current on ibias; change only in power-down |
| ibias | input | 10 µA from the chip's PMOS source, sunk by a diode-connected NMOS while pd is low; cut in power-down, so the source pulls the pin up and stops |
| vr | analog input | 0.9 V drive reference |
| vref | analog input | 0.9 V output reference, the OTA's non-inverting input |
| drive_x, drive_r | analog outputs | drive electrodes of C_X and C_R |
| sense | analog input | proof-mass node, the OTA's summing node |
| vout | analog output | Vo, to be sampled by the next stage while strobe is high |
| strobe | output | high while vout may be tracked in phase 2; it falls first at the end of phase 2, at least 2 ns before any phase-2 switch opens, so the next stage ends its sampling on this edge |

## Operating conditions

| Quantity | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | −40 to 105 C |
| Sample rate | 1 MS/s (clk 1 MHz, 600 ns high); 2 MS/s with a 200 ns phase 2 is a stretch goal |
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

Every figure below comes from the whole `signoff run signoff/hinge_sense.toml` that `.ci/run`
made on a clean clone of commit bbd4d23 (2026-12-25). In that run every analog block and the
routed sequencer are simulated from their Magic extractions (capacitance only), joined by the top
level with the wire loads of the drawn top cell; the kit's buffers of the bench are simulated from
their schematics. The column "From" says what made each figure: "extracted blocks" is that
netlist in ngspice, "model" is the real-number model with parameters from block runs on it,
"logic" is the sequencer in Icarus (RTL and the flow's netlist), and "flow" is the routed
sequencer in OpenROAD. The noise rows are an estimate from .noise of the phase-1 and phase-2 loops plus kT/C of C2, C_X and
C_R, at 105 C at every corner; ngspice has no periodic noise analysis. Ranges of two values are
mean − 3σ and mean + 3σ, and those of sampled timing rows the least and the greatest sample.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | ff_hot_1v62 | From |
|---|---|---|---|---|---|---|---|
| function_tt (span, V) | 0.882 to 0.918 | 0.904 | – | – | – | – | extracted blocks |
| function (span, V) | 0.72 to 1.08 | 0.904 | 0.797 | 0.798 | 1.03 | 1.03 | extracted blocks |
| settling (error at 400 ns, %) | ≤ 0.1 | 0.00924 | 0.0182 | 0.0283 | 0.00863 | 0.0213 | extracted blocks |
| settling_2msps (stretch, %) | ≤ 0.1 | 0.0177 | 0.0232 | 0.0377 | 0.0231 | 0.0352 | extracted blocks |
| inl (mV) | ≤ 2.25 | 0.520 | 0.425 | 0.269 | 0.472 | 0.233 | extracted blocks |
| noise (fF rms, estimate) | ≤ 0.4 | 0.321 | 0.313 | 0.313 | 0.323 | 0.319 | extracted blocks |
| noise_stretch (fF rms) | ≤ 0.25 | 0.321 | 0.313 | 0.313 | 0.323 | 0.319 | extracted blocks |
| offset (mV, mean ± 3σ, 30 samples) | −25 to 25 | −2.69 / 0.837 | – | – | – | – | extracted blocks |
| wakeup (µs, count = 3) | ≤ 5 | 4.39 | 4.39 | 4.39 | 4.39 | 4.39 | extracted blocks |
| pd_current (µA) | ≤ 2 | 0.224 | 0.231 | 1.23 | 0.396 | 0.297 | extracted blocks |
| phase_margin (phase-2 loop, deg) | ≥ 60 | 82.8 | 80.5 | 81.9 | 83.2 | 82.5 | extracted blocks |
| phase_margin_phase1 (deg) | ≥ 45 | 89.7 | 69.5 | 85.5 | 88.9 | 81.4 | extracted blocks |
| startup (bias on a supply ramp, µs) | ≤ 5 | 0.0955 | 0.168 | 0.146 | 0.0649 | 0.109 | extracted blocks |
| power (mW) | ≤ 2.2 | 1.38 | – | – | – | – | extracted blocks |
| model_agreement (mV, 11 steps) | ≤ 4.5 | 0.306 | 0.213 | 0.283 | 0.328 | 0.415 | model against extracted blocks |
| logic_bench (failures) | 0 | 0 | – | – | – | – | logic |
| logic_reset (unknown outputs) | 0 | 0 | – | – | – | – | logic |
| flow_violations (DRC and antenna) | 0 | 0 | – | – | – | – | flow |
| flow_slack_slow (ns) | ≥ 0 | 0.726 | – | – | – | – | flow, ss −40 C 1.60 V |
| flow_slack_fast (ns) | ≥ 0 | 0.239 | – | – | – | – | flow, ff −40 C 1.95 V |
| ready_error (%) | ≤ 0.1 | 0.00470 | 0.0213 | 0.0250 | 0.00176 | 0.00535 | extracted blocks |
| function_ext_tt (span, V, bias_ext = 1) | 0.882 to 0.918 | 0.904 | – | – | – | – | extracted blocks |
| wakeup_ext_tt (µs, bias_ext = 1) | ≤ 5 | 4.39 | – | – | – | – | extracted blocks |
| pd_ibias (µA) | ≤ 0.1 | 3.7e−6 | 1.6e−6 | 5.1e−5 | 0.00017 | 0.00016 | extracted blocks |
| phase_gap (ns) | ≥ 2 | 8.40 | 10.6 | 13.3 | 7.54 | 9.89 | extracted blocks |
| phase_gap_max (ns) | ≤ 15 | 8.44 | 10.6 | 13.4 | 7.54 | 9.95 | extracted blocks |
| phase_early (ns) | ≥ 1 | 2.70 | 4.10 | 3.93 | 2.16 | 3.25 | extracted blocks |
| strobe_lead (ns) | ≥ 2 | 4.71 | 7.46 | 6.72 | 3.63 | 5.44 | extracted blocks |
| model_gain_tt (model span, V) | 0.882 to 0.918 | 0.904 | – | – | – | – | model |
| offset_corners (mV, mean ± 3σ, 10 samples) | −25 to 25 | – | −4.16 / −1.80 | +5.07 / +8.23 | +7.16 / +13.0 | +9.25 / +13.8 | extracted blocks |
| phase_gap_mismatch (ns, 10 samples) | ≥ 2 | 8.20 to 8.41 | 10.3 to 10.6 | – | – | – | extracted blocks |
| strobe_lead_mismatch (ns, 10 samples) | ≥ 2 | 4.55 to 4.87 | 7.11 to 7.77 | – | – | – | extracted blocks |
| memory (mV, eight samples of history) | −0.1 to 0.1 | −0.0505 | −0.0351 | −0.0494 | −0.0356 | −0.0540 | extracted blocks |
| memory_2msps (stretch, mV) | −0.1 to 0.1 | −0.0548 | −0.0568 | −0.0450 | −0.0668 | −0.0803 | extracted blocks |
| offset_supply (mV, 1.98 V less 1.62 V) | −2 to 2 | +1.62 | +1.84 | −1.51 | −1.50 | −1.50 | extracted blocks |

Every row is met but the noise stretch goal of 0.25 fF, which under this estimate lies near the
floor that the switches on sense, the bench's sources and kT/C set (about 0.25 fF before any OTA
noise). On the loaded view, every block's schematic with the wiring its layout adds on sense,
vout and C2's plates (`make loaded` on commit 25436cc, before the whole macro was drawn),
function_tt read 0.9051 V and noise 0.317 to 0.328 fF; the README compares the two netlists row by
row.

The memory rows step dC 0.3 µs before S1 opens for the measured sample, which at 2 MS/s is the
start of its phase 1. A proof mass that jumps full scale later in phase 1 leaves more of the step
in that sample. The offset's change over supply (offset_supply) is taken without mismatch at
each corner's process and temperature. After a one-point trim the zero moves by at most 1.84 mV,
0.41% of full scale, between 1.62 and 1.98 V.

## Power and area

At tt the readout takes 1.38 mW from vdd at 1 MS/s (row power). In power-down with the clock
running it takes 0.22 to 0.40 µA, and 1.23 µA at ss_hot (row pd_current, limit 2 µA). These are
about ten times the figures of the synthesised netlist that the sequencer had before it was
routed (0.02 to 0.16 µA). The sequencer's netlist from its schematic gives the same 1.1 µA at
ss_hot, and keeping the flow off its slow clkdlybuf4s cells did not change it, so it comes with
the routed sequencer's clock tree and port buffers; we have not traced it to a cell.

The macro is 239.98 × 220.82 µm in its LEF abstract (52,991 µm²), of which 51,887 µm² is drawn.

| Block | Area | From |
|---|---|---|
| hs_ota | 23870 µm² (152.6 × 156.4 µm) | drawn, `layout/core.py` |
| hs_switches with C2 | 2101 µm² (48.2 × 43.6 µm) | drawn, `layout/core.py` |
| hs_bias | 2519 µm² (43.8 × 57.5 µm) | drawn, `layout/bias.py` |
| hs_phases | 3389 µm² (42.5 × 79.8 µm) | drawn, `layout/phases.py` |
| hs_sequencer | 50 × 48.96 µm die, 64 cells with devices of 584.3 µm² | routed by the stock flow, `make sequencer` |
| hinge_sense | 239.98 × 220.82 µm | top cell, `layout/macro.py` |

Most of the OTA is its 27 pF of phase-1 capacitance in four 58 µm plates, which cover every row
but the input pair's. A grounded metal-2 plane lies between the plates and the filtered bias
rows. The switches sit under the OTA's input pair, so sense runs 14.3 µm between the two blocks.
The analog pins are on the bottom edge and the digital pins on the top edge, all metal 3; vdd and
vss have a pin at both edges and run as two rings (vdd outside). The LEF abstract obstructs li1 to
metal 4 over the whole area but the pins.

![Drawn macro](macro_layout.png)

## The model

model/hs_readout.sv is a real-number SystemVerilog model of one sample. The sequencer's RTL
drives its phase_req, and its output at the end of phase 2 is

    Vo = vref + v_os + dC · V_R / C2 + bow · (dC / 100 fF)² + n,  settled as 1 − exp(−T2 / τ)

where T2 is the time from phase 2 closing to strobe falling, which follows the clock, and n is
kT/C of C2, C_X and C_R and the OTA's phase-1 and phase-2 noise, drawn from seeded Gaussians.
The model bench (`model`) takes every parameter from block runs at the corner it runs at: C2
from the settled ends of the ±100 fF phase-2 steps of the settle bench (run with one normal
period before the long phase 2), bow from their mean
against the offset bench's output at dC = 0, v_os from that bench, τ as the first-order time
constant that leaves the settle bench's error at the end of the 400 ns phase 2, the phase delays
from the same waveforms, and the noise from the noise bench's .noise. It then runs the model and
the transistors (the inl deck) over the same 11 steps and prints the largest difference.

The parameters that the CI run above gave:

| Parameter | tt | ss_cold | ss_hot | ff_hot | ff_hot_1v62 |
|---|---|---|---|---|---|
| C2 (fF) | 199.05 | 225.98 | 225.54 | 174.31 | 174.56 |
| v_os (mV) | −0.96 | −3.10 | +6.44 | +9.72 | +11.22 |
| bow (mV) | +0.46 | +0.59 | +0.21 | +0.34 | −0.05 |
| τ, effective (ns) | 39.4 | 38.7 | 42.9 | 35.4 | 41.7 |
| τ, main pole (ns) | 12.2 | 14.2 | 14.5 | 11.6 | 13.0 |
| phase_req falling to phase 2 (ns) | 23.4 | 32.6 | 35.4 | 19.7 | 27.0 |
| phase_req rising to strobe falling (ns) | 0.69 | 1.01 | 1.02 | 0.54 | 0.73 |
| sense capacitance in phase 2 (fF) | 2996 | 3119 | 3044 | 2965 | 3008 |
| OTA noise held on sense, phase 1 (µV rms) | 70.4 | 54.0 | 75.8 | 81.9 | 78.9 |
| OTA noise at vout, phase 2 (µV rms) | 527 | 434 | 535 | 677 | 689 |
| temperature of the run (C) | 27 | −40 | 105 | 105 | 105 |
| model against transistors (mV) | 0.31 | 0.21 | 0.28 | 0.33 | 0.42 |

The loop does not settle as one pole. It reaches 0.1% within about 100 ns on a main pole of 12
to 15 ns, then sits on a slow tail near 0.01% at tt that decays through the rest of phase 2
(plot below). The tail of about 0.3 mV that the first release showed came from vout kicking the
OTA's filtered bias nodes, which its layout now shields. The model's single τ is set to carry the
error at 1 MS/s, so for a shorter phase 2 it overstates the settling error and for a
longer one it understates it. Its only term that is not linear is the bow, so its INL is the
bow's share of the transistors' INL alone.

Two records use the model, with parameters from the model bench at every corner. Both were made
on the first release's circuits (commits 00d44f4 and c67a695) and have not been run again on
these:

- doc/linearity.md (`make linearity`): 201 steps over ±100 fF. The model's INL is 0.07 to
  0.43 mV, against 0.31 to 0.94 mV of the transistors over 11 steps.
- doc/noise_record.md (`make noise-record`): 2^20 samples at dC = 0 and 105 C. The record's rms
  lies within 0.2% of the noise row's estimate at every corner; the dynamic range in a 100 Hz
  band is 81.5 to 84.7 dB against a full-scale sine. The five corners share seed 1, so their band
  figures share one draw's scatter, which lies about 7% below the white-noise value.

## The sequencer

hs_sequencer is 64 cells of sky130_fd_sc_hd with devices after the stock flow, clock tree and
port buffers included. pd resets it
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
phases), 5% derate and the pd recovery and removal checks. The figures in the table above are
hold slacks, the worse of the two. Setup slack is 148.2 ns at the slow corner and 149.3 ns at the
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
wake benches at tt, on the extracted core, into build/datasheet (the checkout at commit 3c8da1a
with a clean tree, 2026-12-25, beside the `make crossings` run).

![Transfer and INL](transfer_inl.png)

![Phase-2 settling step](settling.png)

![Noise estimate by contribution](noise_terms.png)

![Wake-up](wake.png)
