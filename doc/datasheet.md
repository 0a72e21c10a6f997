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
| vdd, vss | supply | 1.62 to 1.98 V, ground | pd high while vdd ramps | current in "Supply current" |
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
| vout | analog output | Vo, to be sampled by the next stage while strobe is high | capacitive load only (see "Output load") | pulled to vss |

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
<!-- end of table -->

<!-- table areas -->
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
<!-- end of table -->

The sequencer's hold-fix buffers are clkdlybuf4s50_1 cells. The flow used to pick
dlygate4sd3_1, whose long-channel hvt PMOS (W = 0.42, L = 0.5 µm) leaks about 0.5 µA in the kit's
ss model at 105 C, so the macro took 1.2 µA in power-down there; that cell is now on the flow's
don't-use list (doc/failures/sequencer-hold-gate-leak.md).

### Loads and overrange

The next stage in every bench is a transmission gate onto 1 pF. The settling error of the 400 ns
phase 2 stays within the settling row's 0.1% with up to 48 pF more on vout at every corner, and
64 pF misses it at ss_cold and ss_hot. strobe keeps its 2 ns lead over the phase-2 switches with
up to 0.5 pF on it at every corner (ff_hot sets the limit); ready settles within 61 ns of its
clock edge with 2 pF on it, against the 1 µs period.

For dC beyond full scale the output follows the transfer until vout clips at the rails (vdd and
0 V). After one sample at ±300 fF, or three at ±120, ±150 or ±200 fF, the next in-range sample,
at full scale of the other sign, is back within 0.1% of full scale at every corner, so recovery
takes one sample.

<!-- table integrator-loads -->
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
