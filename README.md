# hinge-sense

hinge-sense is a switched-capacitor charge-amplifier readout for a differential capacitive MEMS
accelerometer, built as a hard macro on SKY130 with 1.8 V devices. It converts ±100 fF of
sensor imbalance (dC = C_X − C_R) into ±0.45 V around vref = 0.9 V at 1 MS/s. Each sample uses
correlated double sampling in three steps: in phase 1 the feedback capacitor C2 stores the OTA's
offset and low-frequency noise, in an intermediate phase every switch opens, and in phase 2 the
drive switches apply opposite steps of V_R to the half-bridge, so that Vo = vref + dC·V_R/C2.
A sequencer holds phase 1 for a pin-set number of cycles after power-down and then raises ready.

The circuits are hand-written SPICE subcircuits on the kit's devices, sized from gm/ID tables
that `sizing/gmid.py` builds from ngspice sweeps. The sequencer is SystemVerilog, synthesised to
sky130_fd_sc_hd cells and simulated as the kit's transistors in the whole-circuit benches.

```
 clk ─┐                                     vr ─────────┐        vref ───┐
 pd ──┤  hs_sequencer   phase_req  ┌────────────┐  p1,p1e,p2,p2e  ┌──────┴──────────────┐
 count┤  (sky130_fd_sc_hd) ───────►│ hs_phases  │────────────────►│ hs_switches         │──► drive_x, drive_r
 ready◄┘                           │ non-overlap│──► strobe       │ C2 (MIM), S1, drive │◄── sense (summing node)
                                   └────────────┘                 │ and C2 plate TGs    │
 ibias, bias_ext ─► hs_bias ──► nbias ──► hs_ota (two-stage Miller, NMOS input) ◄──────┘──► vout
                   beta multiplier        inn = sense, inp = vref, out = vout
```

## Results

Every figure below is from the schematic (transistor netlists with junction areas and estimated
wire loads, no layout), from the whole `signoff run signoff/hinge_sense.toml` of RESULTS_RUN.
"Worst" is the worst corner of tt, ss_cold (1.62 V, −40 C), ss_hot (1.62 V, 105 C) and
ff_hot (1.98 V, 105 C), with resistor and capacitor corners as the corner names them.

RESULTS_TABLE

Rows not met, and parts not built yet, are listed in `signoff/pending` with their best figure.
No layout is drawn yet, so no figure is from an extracted netlist, and the model rows are not
measured.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, ground |
| clk | input | sample clock, 1 MHz; high 600 ns (phase 1), low 400 ns (phase 2) |
| pd | input | power-down, high = off, asynchronous; must be high while vdd ramps (the sequencer's only reset) |
| count0 to count3 | input | wake-up hold: phase 1 lasts at least max(count, 1) clock periods after pd falls; static while pd is low |
| ready | output | rises at the clock edge that ends the hold; the sample at the end of the next phase 2 is the first valid one (count of 3 or more at 1 MS/s) |
| bias_ext | input | 0 = internal beta multiplier, 1 = external current on ibias; change only in power-down |
| ibias | input | 10 µA from the chip's PMOS source, sunk by a diode-connected NMOS while pd is low; cut in power-down, so the source pulls the pin up and stops |
| vr | analog input | 0.9 V drive reference |
| vref | analog input | 0.9 V output reference, the OTA's non-inverting input |
| drive_x, drive_r | analog outputs | drive electrodes of C_X and C_R |
| sense | analog input | proof-mass node, the OTA's summing node |
| vout | analog output | Vo, to be sampled by the next stage while strobe is high |
| strobe | output | high while vout may be tracked in phase 2; it falls first at the end of phase 2, at least 2 ns before any phase-2 switch opens, so the next stage ends its sampling on this edge |

## Setting up and running

Two commands do all of the set-up on a fresh machine of this kind (the kit, ngspice, Yosys and
`signoff` are part of the machine image):

| Command | What it does |
|---|---|
| `make run-tt` | installs the Python requirements, builds the gm/ID tables and the sequencer netlist, and runs the whole readout at tt (convert, power and wake benches), printing their figures |
| `bash .ci/run` | what CI runs: installs what it uses, builds everything from source, runs the tests (`make check`: pytest, then `signoff run` on every configuration in `signoff/`) and prints `signoff/pending` |

The test command is `make check`. `make test` runs pytest alone, and
`signoff sim signoff/hinge_sense.toml BENCH --corner tt` runs one bench at one corner.

`signoff` is a tool the project needs: the sign-off command installed on the machine. It runs the
benches at every corner, compares the locked limits, and plants the faults listed in the
configuration. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failure is listed in `signoff/pending`.

CI_TIME

## Layout of the repository

| Folder | Content |
|---|---|
| circuit/ | one subcircuit a file: hs_bias, hs_ota, hs_switches, hs_phases, and the top hinge_sense with estimated wire loads |
| rtl/ | the sequencer and its build script (Yosys to kit cells, then a SPICE subcircuit in build/) |
| sizing/ | gm/ID tables from ngspice sweeps, and a sizing script for each block that prints the sizes the SPICE uses |
| benches/ | plain ngspice decks, one figure group each, and the shared bench parts (kit buffers on a bench supply, the sensor, the next stage) |
| hinge_sense/ | measurement code: raw-file reader, settling, INL, noise integration, wake-up, and the benches' post-processing |
| tests/ | pytest cases of the measurement code, and the planted fault |
| signoff/ | the configuration, the locked limits (an exact copy) and the pending list |
| doc/ | the design-review table and the design failures met |
