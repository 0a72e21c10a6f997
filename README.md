# hinge-sense

hinge-sense is a switched-capacitor charge-amplifier readout for a differential capacitive MEMS
accelerometer, built as a hard macro on SKY130 with 1.8 V devices. It converts ±100 fF of
sensor imbalance (dC = C_X − C_R) into ±0.45 V around vref = 0.9 V at 1 MS/s. Each sample uses
correlated double sampling in three steps: in phase 1 the feedback capacitor C2 stores the OTA's
offset and low-frequency noise, in an intermediate phase every switch opens, and in phase 2 the
drive switches apply opposite steps of V_R to the half-bridge, so that Vo = vref + dC·V_R/C2.
At the end of phase 1 the autozero switch S1 opens first, on the early phase, so the charge of
the drive and C2-plate switches, which open on the late phase, never reaches the summing node.
A sequencer holds phase 1 for a pin-set number of cycles after power-down and then raises ready.

The circuits are hand-written SPICE subcircuits on the kit's devices, sized from gm/ID tables
that `sizing/gmid.py` builds from ngspice sweeps. The sequencer is SystemVerilog, synthesised to
sky130_fd_sc_hd cells and simulated as the kit's transistors in the whole-circuit benches. The
core, hs_ota and hs_switches with C2, is drawn by `layout/core.py` (gdstk), passes Magic and
KLayout DRC and netgen LVS, and every row of the readout runs on its extracted netlist
(capacitance only). A real-number SystemVerilog model of the readout (model/) takes its
parameters from block runs at each corner and is compared with the transistors; the sequencer
has a self-checking Icarus bench around that model, on its RTL and on its gate netlist, and goes
through the stock OpenROAD flow. doc/datasheet.md is the datasheet.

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

The figures below come from the whole `signoff run signoff/hinge_sense.toml` that `.ci/run`
made on a clean clone of commit c67a695 (2026-12-25, wall time 1427 s), which ended SIGNOFF PASS.
In that run the drawn core, hs_ota and hs_switches with C2, is simulated from its Magic extraction
(capacitance only, `build/signoff/hinge_sense/netlists/hs_*.spice`, headed "extracted by Magic");
hs_bias, hs_phases, the synthesised sequencer and the kit's buffers are simulated from their
schematics with junction areas and estimated wire loads. The sign-off table labels every
transistor row "on the schematic"; the figures are still those of the mixed netlist just
described. The columns are the five locked corners: tt, ss_cold (1.62 V, −40 C), ss_hot (1.62 V,
105 C), ff_hot (1.98 V, 105 C) and ff_hot_1v62 (1.62 V, 105 C), each with the resistor and
capacitor corner that it names. The noise row is an estimate from .noise of the phase-1 and
phase-2 loops plus kT/C, run at 105 C at every corner. model_agreement compares the real-number
model with these transistors; the logic and flow rows come from Icarus and OpenROAD and have no
corner of their own. doc/datasheet.md gives the same figures with the model's parameters, the
sequencer's timing and the plots.

The rows from ready_error down are the project's own: the error of the sample that READY flags
first, the external-bias mode entered through power-down, the current through the ibias pin in
power-down, the phase generator's timing (which includes the strobe lead for the next stage), the
model's nominal gain (the row that the planted C2 fault moves), the offset with mismatch at the
other four corners, and the phase timing with mismatch. wake_us is the same at every corner
because the samples come once a microsecond: with count = 3 the analog core has settled before
the first sample that the sequencer lets through.

| Row | Figure | Limit | tt | ss_cold | ss_hot | ff_hot | ff_hot_1v62 | Status |
|---|---|---|---|---|---|---|---|---|
| function_tt | convert.span_v | ≥ 0.882, ≤ 0.918 V | 0.900 | – | – | – | – | met |
| function | convert.span_v | ≥ 0.72, ≤ 1.08 V | 0.900 | 0.793 | 0.795 | 1.027 | 1.023 | met |
| settling | settle.error_pct | ≤ 0.1 % | 0.0356 | 0.0551 | 0.0614 | 0.0603 | 0.0619 | met |
| settling_2msps | settle.error_pct | ≤ 0.1 % | 0.0779 | 0.103 | 0.0902 | 0.0988 | 0.114 | missed at ss_cold and ff_hot_1v62 (stretch) |
| inl | inl.inl_mv | ≤ 2.25 mV | 0.708 | 0.941 | 0.826 | 0.471 | 0.307 | met |
| noise | noise.noise_ff | ≤ 0.4 fF | 0.386 | 0.354 | 0.354 | 0.399 | 0.365 | met |
| noise_stretch | noise.noise_ff | ≤ 0.25 fF | 0.386 | 0.354 | 0.354 | 0.399 | 0.365 | missed (stretch) |
| offset | offset.vo_offset_mv | ≥ -25, ≤ 25 mV | mean +3σ −0.67, mean −3σ −2.43 (30 samples) | – | – | – | – | met |
| wakeup | wake.wake_us | ≤ 5 us | 4.39 | 4.39 | 4.39 | 4.39 | 4.39 | met |
| pd_current | pd.ipd_ua | ≤ 2 uA | 0.0258 | 0.0218 | 0.0265 | 0.162 | 0.112 | met |
| phase_margin | loop.pm_deg | ≥ 60 deg | 77.9 | 77.4 | 77.8 | 77.8 | 77.7 | met |
| phase_margin_phase1 | loop.pm1_deg | ≥ 45 deg | 82.6 | 57.7 | 72.8 | 81.9 | 70.8 | met |
| startup | startup.start_us | ≤ 5 us | 0.0759 | 0.129 | 0.115 | 0.0528 | 0.0855 | met |
| power | power.power_mw | ≤ 2.2 mW | 0.526 | – | – | – | – | met |
| model_agreement | model.error_mv | ≤ 4.5 mV | 0.636 | 0.740 | 0.840 | 1.22 | 0.557 | met |
| logic_bench | seqbench.failures | ≤ 0 | 0 | – | – | – | – | met (RTL and netlist) |
| logic_reset | seqbench.unknown_outputs | ≤ 0 | 0 | – | – | – | – | met (RTL and netlist) |
| flow_violations | seqflow.violations | ≤ 0 | 0 | – | – | – | – | met |
| flow_slack_slow | seqflow.slack_slow_ns | ≥ 0 ns | 0.598 | – | – | – | – | met (hold; ss, −40 C, 1.60 V) |
| flow_slack_fast | seqflow.slack_fast_ns | ≥ 0 ns | 0.159 | – | – | – | – | met (hold; ff, −40 C, 1.95 V) |
| core_area | hs_ota.area_um2 | reported | 16385 µm² | – | – | – | – | measured (stretch) |
| ready_error | wake.ready_error_pct | ≤ 0.1 % | 0.0226 | 0.0159 | 0.0116 | 0.0133 | 0.0191 | met |
| function_ext_tt | convert.span_v | ≥ 0.882, ≤ 0.918 V | 0.900 | – | – | – | – | met |
| wakeup_ext_tt | wake.wake_us | ≤ 5 us | 4.39 | – | – | – | – | met |
| pd_ibias | pd.ipd_ibias_ua | ≤ 0.1 uA | 3.7e-06 | 1.6e-06 | 5.1e-05 | 1.7e-04 | 1.6e-04 | met |
| phase_gap | phases.gap_ns | ≥ 2 ns | 7.97 | 9.82 | 12.7 | 7.47 | 9.54 | met |
| phase_gap_max | phases.gap_max_ns | ≤ 15 ns | 8.35 | 10.2 | 13.3 | 7.74 | 10.0 | met |
| phase_early | phases.early_ns | ≥ 1 ns | 2.36 | 3.60 | 3.36 | 1.91 | 2.82 | met |
| strobe_lead | phases.strobe_lead_ns | ≥ 2 ns | 5.04 | 7.90 | 7.13 | 3.92 | 5.84 | met |
| model_gain_tt | model.span_v | ≥ 0.882, ≤ 0.918 V | 0.899 | – | – | – | – | met |
| offset_corners | offset.vo_offset_mv | ≥ -25, ≤ 25 mV | – | −2.17 / −0.87 | −1.55 / −0.18 | −2.32 / +0.33 | −1.54 / +0.34 | met (mean −3σ / mean +3σ, 10 samples) |
| phase_gap_mismatch | phases.gap_ns | ≥ 2 ns | 7.86 to 8.16 | 9.73 to 10.1 | – | – | – | met (10 samples) |
| strobe_lead_mismatch | phases.strobe_lead_ns | ≥ 2 ns | 4.84 to 5.26 | 7.49 to 8.38 | – | – | – | met (10 samples) |

The two drawn blocks have configurations of their own (kind analog), each with a short bench of
the block alone on its extracted netlist and its real load. Both ended SIGNOFF PASS in the same
CI run, with KLayout and Magic DRC, netgen LVS and extraction passed.

| Block | Row | Limit | tt | ss_cold | ss_hot | ff_hot | ff_hot_1v62 | Area |
|---|---|---|---|---|---|---|---|---|
| hs_ota | phase margin alone in its phase-2 network | ≥ 60 deg | 77.5 | 81.6 | 79.6 | 74.2 | 74.5 | 16385 µm² |
| hs_switches (with C2) | net off-state current into sense at 105 C, vout 0.35 to 1.5 V | ≤ 10 pA | 6.82 | 6.10 | 6.10 | 7.54 | 6.11 | 1513.6 µm² |

The planted faults of that run were each caught:

| Fault | Kind | Patch on | Caught by |
|---|---|---|---|
| drive pins of hs_switches swapped at the top level | circuit | circuit/hinge_sense.spice | function_tt |
| C2 drawn at twice its area (L typed as twice W) | circuit | layout/core.py | model_gain_tt (the model's C2 read 392 fF in a run of the model bench at tt on a patched copy) |
| drive switches drawn on swapped phases | layout | layout/core.py | function_tt |
| C2's plates swapped in the layout script | layout | layout/core.py | LVS of hs_switches |
| count captured one rising edge late | logic | rtl/hs_sequencer.sv | logic_bench |

### Schematic against extracted

To see what the layout moves, we ran `signoff sim signoff/hinge_sense.toml convert settle inl
noise --schematic` on commit 14f16b3 (2026-12-25), with every block on its schematic; the
circuits, benches, layout script and sequencer of that commit are those of c67a695. C2's
schematic is 195 fF; the 6.4 fF of drawn wiring across it is in the extracted netlist alone, so
the schematic's gain is 3% higher and its noise, referred to the input, 3% higher too.

| Figure | Netlist | tt | ss_cold | ss_hot | ff_hot | ff_hot_1v62 |
|---|---|---|---|---|---|---|
| convert.span_v (V) | schematic | 0.929 | 0.816 | 0.817 | 1.065 | 1.061 |
| | extracted core | 0.900 | 0.793 | 0.795 | 1.027 | 1.023 |
| settle.error_pct (%) | schematic | 0.0105 | 0.0158 | 0.0146 | 0.0183 | 0.0187 |
| | extracted core | 0.0356 | 0.0551 | 0.0614 | 0.0603 | 0.0619 |
| settle.error_pct at 2 MS/s (%) | schematic | 0.0142 | 0.0220 | 0.0219 | 0.0223 | 0.0246 |
| | extracted core | 0.0779 | 0.103 | 0.0902 | 0.0988 | 0.114 |
| inl.inl_mv (mV) | schematic | 0.691 | 0.742 | 0.774 | 0.496 | 0.320 |
| | extracted core | 0.708 | 0.941 | 0.826 | 0.471 | 0.307 |
| noise.noise_ff (fF) | schematic | 0.394 | 0.361 | 0.361 | 0.411 | 0.374 |
| | extracted core | 0.386 | 0.354 | 0.354 | 0.399 | 0.365 |

On the schematic alone function_tt reads 0.929 V, above its 0.918 V, and noise misses at ff_hot
(0.411 fF); the locked rows are judged on the extracted core, where both are met, noise by 0.3%.
The extracted settling error is three to five times the schematic's, and the extracted leakage
into sense 6.1 to 7.5 pA against 0.9 to 2.0 pA. Magic gives the dummies on sense the whole net's
diffusion as their source area (5.97 µm² n+ and 32.9 µm² p+ in the extracted hs_switches,
against 1.54 and 15 µm² drawn), so S1's sense-side junctions are counted twice and the extracted
droop over the 4 µs phase 2 is larger than the drawn circuit's. We keep the extracted figures as
they are: they err on the safe side. The 2 MS/s
stretch row, met on the schematic, misses on the extracted core at ss_cold and ff_hot_1v62.

Nothing is open in `signoff/pending`: every locked row is met at every locked corner, on the
extracted core where a transistor row is concerned. The two stretch rows are printed and gate
nothing; settling at 2 MS/s misses at ss_cold and ff_hot_1v62, and the noise is above 0.25 fF at
every corner. `make crossings` runs the shortest benches at six more corners outside CI, on the
extracted core as in sign-off; doc/crossings.rst holds what its run on commit 14f16b3 saw (980 s):
of 42 runs none failed and every row is met but the 2 MS/s stretch row, at ss_cold and ss_hot
with the passives low (0.148% and 0.111%).

### Listed misses

- The reset test keeps one case that fails on the gate-level netlist and is not part of
  logic_reset: clk stopped low from power-up and pd falling before the clock first runs. The
  falling-edge clock gate's latch has then never been open, and the kit's flop model turns the
  first synchroniser stage to X when its reset lifts under an X clock, so phase_req and ready
  read X after the clock starts (204 samples in the CI run; the RTL is clean). seqbench prints it
  as unknown_outputs_late_clock. In silicon a static clock pin cannot clock the flop; we still
  recommend running clk while pd is high.
- The model is first order in its settling and has only a second-order term for the transfer's
  bow, so it carries neither the loop's slow settling tail nor the transistors' odd-order INL
  (doc/datasheet.md, "The model").

## Pins

The pins, the operating conditions, the model's parameters and the sequencer's timing are in
doc/datasheet.md.

## Setting up and running

Two commands do all of the set-up on a fresh machine of this kind (the kit, ngspice, Yosys,
Icarus Verilog, OpenROAD and `signoff` are part of the machine image):

| Command | What it does |
|---|---|
| `make run-tt` | makes a virtual environment in build/venv from requirements.txt with `python3 -m venv` (numpy, pytest, matplotlib and gdstk, all from PyPI), builds the gm/ID tables, the sequencer netlist and the core's GDS, and runs the whole readout at tt (convert, power and wake benches), printing their figures |
| `bash .ci/run` | what CI runs: installs what it uses, builds everything from source, runs the tests (`make check`: pytest, then `signoff run` on every configuration in `signoff/`) and prints `signoff/pending` |

Every Python step runs from build/venv. The Makefile calls `build/venv/bin/python`, and the
sign-off configurations call it by the same path from the project root, so the copies that signoff
makes to plant faults run their own copy of the environment. The environment is made again when
requirements.txt changes or when the base interpreter does (build/venv/stamp holds its path and
version). The base interpreter is the `python3` on PATH, and `make PYTHON_BASE=/usr/bin/python3`
picks another one. A fault's `make layout` sees the same PATH, so signoff should be run where
`python3` is the interpreter that made build/venv, or each fault remakes its copy's environment.
Debian's python3 needs the python3-venv package for `python3 -m venv`, and `.ci/run` installs it
where it is missing.

On a clean clone, with PATH=/usr/local/bin:/usr/bin:/bin and an empty HOME, `make run-tt` took
596 s on two of this machine's eight cores (taskset) while other work was running. Of that,
build/venv took 15 s, the gm/ID tables, the sequencer netlist and the GDS 30 s, and the three
benches the rest. `signoff sim` writes each bench's runs into
build/signoff/hinge_sense.sim.BENCH/spec/ and names that folder in its last line.

The test command is `make check`. `make test` runs pytest alone, and
`signoff sim signoff/hinge_sense.toml BENCH --corner tt` runs one bench at one corner.
`make layout` draws the core into build/layout/, `make picture` renders doc/core_layout.png from
it, and `make sizes` prints every block's sizes from the gm/ID tables. Four targets make records
outside CI and write them into doc/:

| Target | Record |
|---|---|
| `make crossings` | each block's shortest bench at the crossing corners, doc/crossings.rst |
| `make linearity` | the model bench at every corner, then 201 steps of the model over ±100 fF, doc/linearity.md |
| `make noise-record` | the model bench at every corner at 105 C, then 2^20 noisy samples of the model at dC = 0, doc/noise_record.md |
| `make datasheet` | the inl, settle, noise and wake benches at tt into build/datasheet, and the datasheet's plots from that run, doc/*.png |

`signoff` is a tool the project needs: the sign-off command installed on the machine. It runs the
benches at every corner, compares the locked limits, and plants the faults listed in the
configuration. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failure is listed in `signoff/pending`.

That `.ci/run` took 1427 s of wall time on a clean clone of commit c67a695 on this machine
(8 cores, nothing else running). The spec check of hinge_sense took 1150 s: the benches at five
corners on the extracted core, the model bench at each corner (block runs, then the model and
the 11-step transistor sweep, about five minutes a corner), 30 mismatch samples of the offset
bench at tt and 10 at each other corner, 10 samples of the phase timing at tt and ss_cold, the
sequencer's Icarus benches (under a second) and its stock flow (about 80 s). Its four planted
faults took 238 s, and the two block configurations about 20 s together. Besides the kit,
ngspice, Yosys and `signoff`, CI needs Icarus Verilog and OpenROAD with its flow scripts in
$FLOW_HOME, all on the machine image.

## Layout of the repository

| Folder | Content |
|---|---|
| circuit/ | one subcircuit a file: hs_bias, hs_ota, hs_switches, hs_phases, and the top hinge_sense with estimated wire loads between the blocks |
| layout/ | the gdstk script that draws hs_ota and hs_switches, and the script of the layout picture |
| rtl/ | the sequencer, its build script (Yosys to kit cells, then a SPICE subcircuit in build/), its Icarus benches in rtl/tb/ and the script behind the seqbench bench |
| model/ | the real-number SystemVerilog model of the readout and its transfer testbench under the sequencer |
| flow/ | the sequencer's configuration and constraints for the stock OpenROAD flow, and the script behind the seqflow bench |
| sizing/ | gm/ID tables from ngspice sweeps, and a sizing script for each block that prints the sizes the SPICE uses |
| benches/ | plain ngspice decks, one figure group each, the two blocks' own benches (block_ota, block_switches), and the shared bench parts (kit buffers on a bench supply, the sensor, the next stage, the analog core in its bench) |
| hinge_sense/ | measurement code (raw-file reader, settling, INL, noise integration, wake-up, spectra, the model's parameter fits), the benches' post-processing, the model bench, the model records and the datasheet plots |
| tests/ | pytest cases of the measurement code, of the crossings, sequencer-bench and flow scripts, and the planted faults |
| signoff/ | the configurations (hinge_sense, and hs_ota and hs_switches of kind analog), the locked limits (an exact copy) and the pending list |
| crossings/ | the configuration of the crossing corners and the script behind `make crossings` |
| doc/ | the datasheet and its plots, the design-review table, the design failures met, the crossing record and the model's linearity and noise records |
