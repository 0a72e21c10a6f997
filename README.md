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
that `sizing/gmid.py` builds from ngspice sweeps. The sequencer is SystemVerilog, taken through
the stock OpenROAD flow once in the build, and its routed block is simulated as the kit's
transistors in the whole-circuit benches. Every analog block is drawn by a gdstk script
(`layout/core.py`, `layout/bias.py`, `layout/phases.py`), and `layout/macro.py` places the blocks
and the routed sequencer in the top cell and wires them. Each block and the whole macro pass
Magic and KLayout DRC and netgen LVS, the macro has a LEF abstract, and every row of the readout
runs on the extracted netlists (capacitance only). The OTA's four phase-1 plates cover every row but the input pair's, over a
grounded metal-2 plane that shields the filtered bias nodes. A real-number SystemVerilog model of
the readout (model/) takes its parameters from block runs at each corner and predicts the
transistors' output; the sequencer has a self-checking Icarus bench around that model, on its RTL and
on its gate netlist, and goes through the stock OpenROAD flow. doc/datasheet.md is the datasheet.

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

Every row of the specification and of the project is met at the five locked corners, on the
extracted blocks where a transistor row is concerned. The table gives each row's worst figure
over those corners, with its limit and its margin, from the whole `signoff run
signoff/hinge_sense.toml` of the `.ci/run` named in its first line (a clean clone beside
../shared, under `env -i PATH=/usr/local/bin:/usr/bin:/bin` with an empty HOME). Rows marked
stretch are printed and gate nothing. doc/datasheet.md gives every corner of every row, the
blocks' own configurations, the model's parameters, the macro's views and the figures an
integrator needs.

<!-- table summary -->
<!-- end of table -->

The planted faults of that run were each caught:

| Fault | Kind | Patch on | Caught by |
|---|---|---|---|
| drive pins of hs_switches swapped at the top level | circuit | circuit/hinge_sense.spice | function_tt |
| C2 drawn at twice its area (L typed as twice W) | circuit | layout/core.py | model_gain_tt |
| drive switches drawn on swapped phases | layout | layout/core.py | function_tt |
| C2's plates swapped in the layout script | layout | layout/core.py | LVS of hs_switches |
| count captured one rising edge late | logic | rtl/hs_sequencer.sv | logic_bench |
| switches' vdd strap drawn without its vias | layout | layout/macro.py | LVS of hinge_sense (macro) |

Nothing is open in `signoff/pending`. Of the three stretch rows, settling_2msps and
memory_2msps are met at every corner and noise_stretch is missed at every corner: under the
noise estimate's method the switches on sense, the bench's own sources and kT/C alone come to
about 0.25 fF before any OTA noise (doc/failures/noise-stretch-floor.md). What is known to miss
outside the locked corners and rows is under "Listed misses" below.

## Setting up and running

Two commands do all of the set-up on a fresh machine of this kind (the kit, ngspice, Yosys,
Icarus Verilog, OpenROAD and `signoff` are part of the machine image):

| Command | What it does |
|---|---|
| `make run-tt` | makes a virtual environment in build/venv from requirements.txt with `python3 -m venv` (numpy, pytest, matplotlib and gdstk, all from PyPI), builds the gm/ID tables, the routed sequencer (one run of the stock flow), every block's GDS and the macro's GDS and LEF, and runs the whole readout at tt (convert, power and wake benches), printing their figures |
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

On a clean clone of commit cc5c194, with PATH=/usr/local/bin:/usr/bin:/bin and an empty HOME,
`make run-tt` took 442 s of wall time (721 s user, 15 s system) on this machine with nothing
else running: build/venv from the system's Python 3.13, the gm/ID tables, the stock flow's run
of the sequencer (about 60 s), the blocks' and the macro's GDS, and then the three benches (the
wake bench, two 7.1 µs whole-circuit runs at reltol 1e-5, is the longest). `signoff sim` writes each bench's runs into
build/signoff/hinge_sense.sim.BENCH/spec/ (each run's deck, log and raw files, with table.md and
values.csv) and names that folder in its last line.

The test command is `make check`. `make test` runs pytest alone, and
`signoff sim signoff/hinge_sense.toml BENCH --corner tt` runs one bench at one corner.
`make sequencer` runs the stock flow once into build/flow and writes the sequencer's netlist and
routed GDS, `make layout` draws the analog blocks into build/layout/, `make macro` draws the top
cell and its LEF over them, `make wired` writes the benches' top level with the top cell's wire
loads, `make picture` renders doc/macro_layout.png, and `make sizes` prints every block's sizes
from the gm/ID tables. `make wire-loads`, outside CI, writes layout/top_wiring.csv again from
`signoff extract` of the macro and its blocks. `make loaded` runs the
loaded view at the five corners into build/loaded/run/spec (table.md and values.csv). These
targets make records outside CI:

| Target | Record |
|---|---|
| `make crossings` | the shortest benches at six crossing corners in one `signoff sim`; signoff's own table kept as doc/crossings.md, headed by the command and commit |
| `make integrator` | the benches of integrator/hinge_sense.toml at the five corners, a run folder for each group of rows in build/integrator/ (`make integrator-supply`, `-loads`, `-sensor` run one group): supply current, reference charge, digital pins, loads on vout, strobe and ready, overrange, sensor range and gain scaling (about 30 minutes and 180 CPU-minutes on 8 cores) |
| `make tables` | the results tables of this README and of the datasheet, from the values.csv of a CI run's build/signoff (TABLES_BUILD) and of the integrator's run, the macro's LEF and GDS and the sequencer's build summary (hinge_sense/tables.py) |
| `make linearity` | the model bench at every corner, then 201 steps of the model over ±100 fF, doc/linearity.md |
| `make noise-record` | the model bench at every corner at 105 C, then 2^20 noisy samples of the model at dC = 0, doc/noise_record.md |
| `make datasheet` | the inl, settle, noise and wake benches at tt into build/datasheet, and the datasheet's plots from that run, doc/*.png |

`signoff` is a tool the project needs: the sign-off command installed on the machine. It runs the
benches at every corner, compares the locked limits, and plants the faults listed in the
configuration. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failure is listed in `signoff/pending`.

That `.ci/run` took 1679 s of wall time and 169 CPU-minutes (10032 s user and 96 s
system, from `/usr/bin/time` around `bash .ci/run`) on a clean clone of commit bbd4d23 on this
machine (8 cores, nothing else running), under `env -i PATH=/usr/local/bin:/usr/bin:/bin` with an
empty HOME, so that build/venv was made from the system's Python 3.13. A machine of this kind may
have 2 cores, where CI must end within 120 minutes, so we hold CI to 200 CPU-minutes in all. The
clean-clone run before the whole macro was drawn (commit 2159b26) took 694 s and 79 CPU-minutes.
Most of the rise is the routed sequencer, whose netlist has a clock tree and port buffers: the
whole-circuit benches (convert, wake, inl, pd, power and the model bench) take about twice the
CPU time they took with the synthesised netlist. The convert and inl benches at reltol 1e-5 add
the rest (the clean-clone run just before that change, on f6861cb, took 1268 s and
128 CPU-minutes). The spec check of hinge_sense took 1072 s and its four planted faults 349 s.

The spec check runs each bench at five corners on the extracted blocks, the model bench at each
corner, 30 mismatch samples of the offset bench at tt and 10 at each other corner, 10 samples of
the phase timing at tt and ss_cold, and the sequencer's Icarus benches; the flow itself runs once
in the build (about 60 s). The macro's configuration (DRC, LVS, LEF, extraction and convert at
five corners) takes about 100 s, and each block's own configuration a few seconds. Besides the
kit, ngspice, Yosys and `signoff`, CI needs Icarus Verilog and OpenROAD with its flow scripts in
$FLOW_HOME (/opt/orfs/flow where the variable is not set), all on the machine image.

## Design notes

### The model predicts

The model's parameters used to come from the settle bench's ±100 fF outputs and the offset
bench's output at dC = 0, which are the transistors' own transfer at three of the eleven points
it was compared at, so its agreement was a calibration. It now predicts. Each parameter comes from
a block run at the corner, none from the transfer: C2 from the noise bench's fixture at 1 MHz,
the phase-2 feedback factor and loop gain from the loop bench at 100 Hz, the OTA's input against
its output move from a DC sweep of the OTA in phase 2 (benches/open_loop.sp), the offset from
the offset bench and the time constant from the settle bench's step. The model solves the charge
balance on sense with the OTA's finite gain and predicts vout as strobe begins to fall, which the
bench compares with the transistors' vout at that instant (2 ns before strobe's mid-swing
crossing) in the same inl run. At the crossing itself the next stage's switch has already kicked
vout by 0.3 to 1.3 mV, depending on the level, which read first as a 0.1% gain error of the model
(doc/failures/model-strobe-kick.md). The next stage's own charge (held less vout) is the sampler's
error and is given apart in the datasheet. The sensor's capacitance and the full scale are typed once,
in benches/lib/bench_parts.spice, and reach the benches, the measurement code and the model from
there.

The first run of the predicting model read model_agreement 0.40 to 1.03 mV over the five
corners, with its span 0.07 to 0.16% below the transistors' at every one. Reading vout 2 ns before
strobe's mid-swing, as above, brought it to 0.10 to 0.27 mV (`signoff sim
signoff/hinge_sense.toml model`, on the extracted blocks), below the 0.21 to 0.42 mV that the
calibrated model read. The planted C2 fault now reaches model_gain_tt through the noise bench's
C2, which doubles with the drawn capacitor. The datasheet's "The model" gives each parameter at
every corner with the bench that made it.

### The whole macro drawn

Every block is now drawn, and the macro is one GDS with a LEF abstract, both built from source by
`make layout macro` into build/layout/ (neither is committed). The top cell, hinge_sense, is drawn
by `layout/macro.py`, which places the blocks and wires them point to point; there is no router.
![The drawn macro](doc/macro_layout.png)

| Block | Drawn by | Checked by |
|---|---|---|
| hs_ota | layout/core.py | signoff/hs_ota.toml |
| hs_switches with C2 | layout/core.py | signoff/hs_switches.toml |
| hs_bias | layout/bias.py | signoff/hs_bias.toml |
| hs_phases | layout/phases.py | signoff/hs_phases.toml |
| hs_sequencer | the stock flow, `make sequencer` | seqbench and seqflow in signoff/hinge_sense.toml, and the macro's DRC and LVS |
| hinge_sense | layout/macro.py | signoff/hinge_sense_macro.toml |

The sizes of every cell, the sequencer's cell count and the LEF's pins are in the datasheet's
"Views and size", written by `make tables` from the build.

**Floorplan.** hs_switches sits under the OTA's input pair, with the two blocks' spine columns in
line, so that sense runs 14.3 µm straight up from the switches into the OTA's inn spine, and vref
and vout do the same beside it. hs_phases and hs_bias stand in a column to the left, mirrored so
that their spines face an inner channel of 16 tracks, and the sequencer's routed die takes the top
of that column, the far side from sense. Vertical runs of the top cell are metal 3 and horizontal
ones metal 4, with a via at every bend. The phase lines cross to the switches low on their spines;
the script checks that every phase line of the top cell keeps 5 µm from sense and vout (the
closest is p1b, 5.23 µm from vout), that its wires keep the spacing rules to each other and to
every block's metal, and that nothing leaves the outline. To keep p1b off vout's run, the
switches' spines of p1e, p1eb and p2 now come before p1b's.

**Pins and supplies.** The seven analog pins (ibias, vr, vref, sense, drive_x, drive_r, vout)
leave at the bottom edge and the nine digital ones (clk, pd, count0 to count3, bias_ext, ready,
strobe) at the top, all in metal 3 and labelled in the top cell; vdd and vss have a pin at both
edges. The supplies run as two rings, vdd outside and vss inside, whose sides along the pins are
metal 4 and the others metal 3. Straps reach the OTA's supply spines from the top, those of the
switches and the phase generator from the bottom, and the bias, the phase generator's tops, the
OTA and the sequencer's metal-4 stripes through two pairs of straps across the left column. No
strap crosses a capacitor's plates. The LEF abstract (build/layout/hinge_sense.lef) gives the
size, the pins and an obstruction over the rest of li1 to metal 4.

**The sequencer from one flow run.** `make sequencer` runs the stock flow once into build/flow.
Its final netlist, written as SPICE of kit cells, is build/hs_sequencer.spice, the sequencer's
schematic in every bench, in LVS and in the model bench, and its routed GDS, with the ports
labelled as that subcircuit's, is build/layout/hs_sequencer.gds. seqflow judges that run and fails
when it is missing or older than its sources. The die is 50 × 48.96 µm with the inputs on its
north edge, under their own pins of the macro, and the outputs on its east edge; signals route on
metal 1 to 3 under metal-4 supply stripes. count is static while pd is low, so it carries no hold
check, and the flow adds no hold buffers on it; the kit's clkdlybuf4s15 cells are not used, since
Magic's rules flag them (doc/failures/sequencer-clkdlybuf-drc.md).

**Wire loads from the drawing.** circuit/hinge_sense.spice is the macro's LVS netlist and holds no
ideal part. The benches take build/hinge_sense_wired.spice, which `make wired` writes: the same
subcircuit with a capacitor on each net that the top cell wires, from layout/top_wiring.csv. That
table is written by `make wire-loads` from `signoff extract` of the macro and of its blocks: a
net's capacitance in the flat macro, less what the blocks' own extractions hold on the pins it
joins (sense 6.7 fF, vout 11.0 fF, p1 32.3 fF, p1b 30.7 fF, the other phase lines 4 to 9 fF). The
benches that drive the core from hs_phases without the top level (phases, settle, offset) add the
phase lines' share through a subcircuit of the same file.

**What changed in the circuits.** On the drawn phase generator the offset's change over supply
moved out of its window (+3.6 mV at tt, +3.9 mV at ss_cold). p1eb drives only the PMOS dummy's
inverter, and its driver is now the minimum inverter that the sizing rule gives for its 19 fF;
the NMOS dummy is 11.6 µm (was 11.55) (doc/failures/switches-offset-supply-drawn-phases.md). On
its extraction hs_phases needed smaller MOS capacitors in its early delay cells (W = 2.2 µm, was 3)
to keep the longest gap under 15 ns (doc/failures/layout-phases-wire-loads.md).

**What moved.** With the routed sequencer the power-down current with the clock running rose from
0.02 to 0.16 µA to 0.22 to 0.40 µA, and 1.23 µA at ss_hot, against the 2 µA row. It was later
traced to the flow's hold-fix delay gates, whose long hvt PMOS leaks about 0.5 µA in the kit's ss
model at 105 C; that cell is now on the flow's don't-use list
(doc/failures/sequencer-hold-gate-leak.md). The start-up time rose by 25 to 30% with the bias's
drawn wiring on its start node, and the leakage into sense from 0.37 to 1.84 pA to 0.67 to
2.13 pA with the larger NMOS dummy. `make loaded` was not run again on the drawn macro, so the
loaded-view table below is of the commit that it names.

**Numerical noise in convert and inl.** Two CI runs whose netlists differed by 0.02 fF on two
digital lines read function_tt 0.90429 and 0.90302 V: one sample of the convert bench moved by
1.3 mV at the project's default reltol of 1e-4, and agreed to 1 µV at 1e-5. The convert and inl
benches now run at reltol 1e-5, as settle, offset and wake already did
(doc/failures/convert-inl-numerical-noise.md).

### Second margin pass

The figures of this section are those of the clean-clone CI run on commit 2159b26, before the
whole macro was drawn.

The first margin pass gave noise and settling room at every corner, with 27 pF of phase-1
capacitance in four plates, the sink on a strong-inversion reference of its own, and poly in
series with S1 (doc/failures/ota-noise-margin-attempt-1.md to attempt-3.md). Its review found
that the autozero no longer settled at 2 MS/s, that the offset followed the supply and that the
OTA had outgrown the plan's outline. We changed five things.

**The autozero settles at 2 MS/s.** At 2 MS/s phase 1 lasts 300 ns. The memory figure with dC
stepped at the start of that phase read +0.16 mV at ss_cold and −0.53 mV at ss_hot on the
extracted core before the change (`signoff sim signoff/hinge_sense.toml settle --corner
ss_cold,ss_hot` on 1bb415d with the memory run kept at both rates). The phase-1 loop crossed at
4.1 to 4.4 MHz at the ss corners (loop bench on the same extracted core), and a slow doublet of
the slow branch held sense for about 40 ns. Three recorded attempts (doc/failures/autozero-2msps-attempt-1.md to attempt-3.md) led to:
- a tail of 240 µA with the pair (W = 100) and loads (W = 174) doubled, so that the phase-1 loop
  crosses at 7.4 MHz at ss_cold and 9.0 MHz at ss_hot (loop bench, extracted core, the CI
  run's circuits);
- a sink of 360 µA, 1.5 times the tail, because the tail's whole current flows through the slow
  capacitor into vout at the start of phase 1, and a sink no larger than the tail left vout at the
  rail;
- the drive at W = 900, L = 0.5, which keeps stage1's capacitance low and the second pole high;
- four slow resistors in parallel, 0.5 kΩ, which put the slow zero near 11 MHz, above the
  crossover, so that no slow doublet is left;
- three nulling resistors in parallel, 0.5 kΩ, near 1/gm of the stronger drive, and a 1.7 pF
  Miller capacitor (doc/failures/ota-null-resistor.md).

In that run memory is −0.043 to −0.059 mV at 1 MS/s and −0.045 to −0.077 mV at
2 MS/s, pm1 is 69.5° to 89.7°, and noise is 0.313 to 0.323 fF on the extracted core. The
extracted core adds about −0.03 mV of memory at every corner over the schematic, a drift during
the measured phase 2 that the next phase 1 clears, so it is not the autozero's settling. Power
at tt rose from 0.68 to 1.38 mW.

**The offset holds over supply.** About 80% of S1's channel charge reaches sense with the poly
on S1's vout side, and that share grows with the supply, so half-size dummies left the offset
37 mV apart between 1.62 and 1.98 V at ff_hot once S1 had grown. S1 is now an lvt NMOS alone
(W = 14, with 1.5 kΩ of poly), each dummy turns on through a slow inverter after S1 has opened,
and the two dummy widths were set at both supply ends of each process and temperature on the
extracted core (doc/failures/switches-offset-supply.md). The new row offset_supply reads −1.52
to +1.53 mV against 2 mV. What is left is a spread of about 3 mV between cold and hot that no
dummy width removes. An off PMOS on sense balances the gate-induced leakage of S1 and the NMOS
dummy (doc/failures/switches-leak-gidl.md), and the leak row reads 0.37 to 1.84 pA.

**A compact OTA.** A vss sheet of metal 2 lies between the slow plates and the three filtered
rows, so that the plates cover every row but the input pair's. With the devices above the OTA is
152.6 × 156.4 µm, 23,870 µm², against 29,629 µm² before and the 26,000 µm² aimed at. Read from
build/signoff/hs_ota/netlists/hs_ota.spice of the CI run, the switched and output nets couple
0.10 fF into nbias_quiet (vout 0.073, slow 0.027) and 0.42 fF into nbias_sink (vout 0.406, most
of it the wiring of the sink's own drain beside its gate, ready and readyb 0.005 each), against
0.5 fF. The tail's own drain adds 0.41 fF to nbias_quiet, beside about 36 fF of the tail's
gate-drain overlap in the model. The plane adds about 0.4 pF from vout to vss.

**No count lets READY flag an unsettled sample.** The sequencer holds phase 1 for max(count, 3)
periods, so counts 0 to 2 wake exactly as 3 does. seqbench checks every count from 0 to 15 on the
RTL and the netlist against a second sequencer held at 3, and the reset test runs every count.

**CI within a CPU budget.** The review of the previous release measured 177 CPU-minutes for
`.ci/run`. Runs now end once the samples they read are taken, time steps are capped where the
edges set their own, the phases bench reads the first period from the operating point, the offset bench reads its first sample, the
memory run stops after its ninth sample, the negative settle step takes four normal periods,
and the model bench takes one normal period and no supply runs. Each change moved its figure by
less than a tenth of its margin on the worst corner. No row, corner or sample count was cut. The
memory runs at 2 MS/s and the offset's supply runs were added on top. The clean-clone `.ci/run`
took 694 s of wall time and 79 CPU-minutes (user plus system, from `time`).

### Loaded view against extracted

circuit/{cell}.spice are the LVS netlists and hold no ideal part, so the drawn wiring lives in
the extraction alone. The loaded view (`loaded/view.py`, run by `make loaded`) writes each block's
schematic into build/loaded/ with the couplings of 2 fF or more that Magic extracts on sense,
vout and C2's plates, read from the current build/signoff/hs_ota/netlists/hs_ota.spice and
build/signoff/hs_switches/netlists/hs_switches.spice that `signoff run signoff/hs_ota.toml` and
`signoff run signoff/hs_switches.toml` write. It stops with a message when either is missing or
unreadable. loaded/hinge_sense.toml, outside signoff/, runs convert, settle, inl and noise on it
at the five corners, so CI does not run them twice. The loaded figures come from `make loaded`
on commit 25436cc, whose circuits, layout script and benches are those of the CI run on 2159b26;
the extracted ones from that CI run, before the whole macro was drawn.

| Figure | Netlist | tt | ss_cold | ss_hot | ff_hot | ff_hot_1v62 |
|---|---|---|---|---|---|---|
| convert.span_v (V) | loaded view | 0.9051 | 0.7971 | 0.7987 | 1.0337 | 1.0298 |
|  | extracted core | 0.9043 | 0.7966 | 0.7983 | 1.0326 | 1.0279 |
| settle.error_pct (%) | loaded view | 0.00771 | 0.00646 | 0.0160 | 0.0204 | 0.0145 |
|  | extracted core | 0.00822 | 0.0170 | 0.0211 | 0.00751 | 0.0209 |
| settle.error_pct at 2 MS/s (%) | loaded view | 0.0132 | 0.0128 | 0.0233 | 0.0276 | 0.0252 |
|  | extracted core | 0.0159 | 0.0258 | 0.0304 | 0.0192 | 0.0358 |
| settle.memory_mv (mV) | loaded view | −0.0382 | −0.0424 | −0.0415 | −0.0412 | −0.0492 |
|  | extracted core | −0.0442 | −0.0482 | −0.0426 | −0.0587 | −0.0550 |
| inl.inl_mv (mV) | loaded view | 0.560 | 0.420 | 0.250 | 0.468 | 0.277 |
|  | extracted core | 0.621 | 0.431 | 0.157 | 0.478 | 0.334 |
| noise.noise_ff (fF) | loaded view | 0.323 | 0.317 | 0.317 | 0.328 | 0.324 |
|  | extracted core | 0.320 | 0.313 | 0.313 | 0.323 | 0.319 |

function_tt (0.9051 V loaded, 0.9043 V extracted) and noise (0.317 to 0.328 fF loaded, 0.313 to
0.323 fF extracted) are met on both netlists, and noise is within the 0.34 fF aim on both. The
loaded view also reads about −0.04 mV of memory, so the couplings of 2 fF or more carry most of
what the extraction adds over the bare schematic. The two netlists differ in three ways:
- C2's schematic is 195 fF at tt. The extraction adds about 3 fF of wiring between sense and C2's
  bottom plate, much of it Magic counting the met4 strips over the MIM as wiring. The loaded view
  carries it too, so the spans agree within 0.1%.
- Magic gives the devices on sense more diffusion than the schematic's 0.29 µm per µm of width,
  so the extracted leakage into sense differs from the schematic's (0.4 to 1.8 pA extracted,
  3.2 to 4.6 pA on the schematic), and the off PMOS that balances it is sized between the two.
- The loaded view holds only the couplings of 2 fF or more on sense, vout and C2. The many
  smaller couplings and drawn areas of the extraction load sense and vout a little more, and filter
  the switches' noise on sense a little more, so the extracted noise is about 0.004 fF lower.

`make crossings` runs the shortest benches at six more corners outside CI, on the extracted
blocks as in sign-off, and doc/crossings.md is signoff's own table of that run. Its run on commit
6ae73e9 (the drawn macro, before the flow's don't-use change and the model's rework) took 41
minutes and 122 CPU-minutes at -j 3. pm1 is 59.1° at ss_cold_rc_low, the lowest of the
crossings, against the 55° aimed at. memory reads −0.014 to −0.058 mV at 1 MS/s and −0.050 to
−0.101 mV at 2 MS/s, the latter at ss_cold_rc_low, just outside the 2 MS/s stretch row. The
project's offset_supply row is missed at two crossings, +4.68 mV at ff_cold_1v98 and −3.40 mV at
ss_hot_rc_low. These are listed below.

### Listed misses

- The reset test keeps one case that fails on the gate-level netlist and is not part of
  logic_reset: clk stopped low from power-up and pd falling before the clock first runs. The
  falling-edge clock gate's latch has then never been open, and the kit's flop model turns the
  first synchroniser stage to X when its reset lifts under an X clock, so phase_req and ready
  read X after the clock starts (175 samples in the CI run; the RTL is clean). seqbench prints it
  as unknown_outputs_late_clock. In silicon a static clock pin cannot clock the flop; we still
  recommend running clk while pd is high.
- offset_supply misses its 2 mV at two crossings outside the locked corners: +4.68 mV at
  ff_cold_1v98 and −3.40 mV at ss_hot_rc_low (doc/crossings.md). The share of S1's charge that
  reaches sense moves with temperature and the resistor corner as well as the supply, and no
  pair of dummy widths covers those two with the locked corners
  (doc/failures/switches-offset-supply.md).
- memory_2msps, a stretch row, reads −0.101 mV against −0.1 mV at the crossing ss_cold_rc_low
  (doc/crossings.md); it is met at every locked corner.
- With 1.5 pF electrodes the noise estimate reads 0.389 to 0.409 fF, over the 0.4 fF row at most
  corners; the row holds for the 1 pF sensor of the specification and for 0.5 pF
  (doc/datasheet.md, "Sensor range and gain scaling").
- The model is first order in its settling, so it does not carry the loop's slow settling tail,
  and it leaves out the vref pin's small move in phase 2 through its source (doc/datasheet.md,
  "The model").

## Layout of the repository

| Folder | Content |
|---|---|
| circuit/ | one subcircuit a file: hs_bias, hs_ota, hs_switches, hs_phases, and the top hinge_sense, the macro's LVS netlist |
| layout/ | the gdstk scripts that draw hs_ota and hs_switches (core.py), hs_bias and hs_phases, the top cell and its LEF (macro.py), the writer of the top cell's wire loads and its table (wires.py, top_wiring.csv), and the script of the layout picture |
| rtl/ | the sequencer, its build script (one run of the stock flow, then a SPICE subcircuit of its final netlist and its routed GDS in build/), its Icarus benches in rtl/tb/ and the script behind the seqbench bench |
| model/ | the real-number SystemVerilog model of the readout and its transfer testbench under the sequencer |
| flow/ | the sequencer's configuration, constraints, pin and power-grid scripts for the stock OpenROAD flow, the flow's shared environment, and the script behind the seqflow bench |
| sizing/ | gm/ID tables from ngspice sweeps, and a sizing script for each block that prints the sizes the SPICE uses |
| benches/ | plain ngspice decks, one figure group each (the OTA's open-loop sweep and the integrator's benches among them), the two blocks' own benches (block_ota, block_switches), and the shared bench parts (kit buffers on a bench supply, the sensor and full scale, the next stage, the analog core in its bench) |
| hinge_sense/ | measurement code (raw-file reader, settling, INL, noise integration, wake-up, spectra, supply currents, pin levels, overrange recovery, the model's parameter fits), the benches' post-processing, the model bench, the model records, the results tables and the datasheet plots |
| tests/ | pytest cases of the measurement code, the results tables, the sequencer-bench, sequencer-build, flow and wire-load scripts, and the planted faults |
| signoff/ | the configurations (hinge_sense of kind models; hinge_sense_macro, hs_ota, hs_switches, hs_bias and hs_phases of kind analog), the locked limits (an exact copy) and the pending list |
| crossings/ | the configuration of the crossing corners, run by `make crossings` |
| integrator/ | the configuration of the integrator's figures, run by `make integrator` |
| loaded/ | the loaded view's writer (the blocks with their drawn wiring) and its configuration, run by `make loaded` |
| doc/ | the datasheet and its plots, the design-review table, the design failures met, the crossing record and the model's linearity and noise records |
