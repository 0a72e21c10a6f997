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
(capacitance only). The OTA's filtered bias nodes are drawn in rows of their own between
grounded tracks and under a grounded metal-2 plane, so that the phase-1 plates may cover them
while no switched or output net couples more than 0.33 fF into either. A real-number SystemVerilog model of the readout (model/) takes its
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
made on a clean clone of commit 20ccb24 (2026-12-25, wall time 1543 s), run under
`env -i PATH=/usr/local/bin:/usr/bin:/bin` with an empty HOME and the system's Python 3.13, which
ended SIGNOFF PASS. A second `.ci/run`, on a clean clone of commit 31c0d0c (wall time 1422 s, lock
check passed beside ../shared), printed every figure of values.csv the same. In that run the drawn core, hs_ota and hs_switches with C2, is simulated from
its Magic extraction (capacitance only, `build/signoff/hinge_sense/netlists/hs_*.spice`, headed
"extracted by Magic"); hs_bias, hs_phases, the synthesised sequencer and the kit's buffers are
simulated from their schematics with junction areas and estimated wire loads. The sign-off table
labels every transistor row "on the schematic"; the figures are still those of the mixed netlist
just described. The columns are the five locked corners: tt, ss_cold (1.62 V, −40 C), ss_hot
(1.62 V, 105 C), ff_hot (1.98 V, 105 C) and ff_hot_1v62 (1.62 V, 105 C), each with the resistor
and capacitor corner that it names. The noise row is an estimate from .noise of the phase-1 and
phase-2 loops plus kT/C, run at 105 C at every corner. model_agreement compares the real-number
model with these transistors; the logic and flow rows come from Icarus and OpenROAD and have no
corner of their own. doc/datasheet.md gives the same figures with the model's parameters, the
sequencer's timing and the plots.

The rows from ready_error down are the project's own: the error of the sample that READY flags
first, the external-bias mode entered through power-down, the current through the ibias pin in
power-down, the phase generator's timing (which includes the strobe lead for the next stage), the
model's nominal gain (the row that the planted C2 fault moves), the offset with mismatch at the
other four corners, the phase timing with mismatch, and the memory between samples: the +100 fF
sample after eight samples at −100 fF, less the same sample after eight at +100 fF, with dC
stepped 0.2 µs into phase 1 as the inl bench steps it. wake_us is the same at every corner
because the samples come once a microsecond: with count = 3 the analog core has settled before
the first sample that the sequencer lets through.

| Row | Figure | Limit | tt | ss_cold | ss_hot | ff_hot | ff_hot_1v62 | Status |
|---|---|---|---|---|---|---|---|---|
| function_tt | convert.span_v | ≥ 0.882, ≤ 0.918 V | 0.899 | – | – | – | – | met |
| function | convert.span_v | ≥ 0.72, ≤ 1.08 V | 0.899 | 0.793 | 0.794 | 1.03 | 1.02 | met |
| settling | settle.error_pct | ≤ 0.1 % | 0.00591 | 0.0121 | 0.0248 | 0.0304 | 0.0258 | met |
| settling_2msps | settle.error_pct | ≤ 0.1 % | 0.0131 | 0.0151 | 0.0251 | 0.0332 | 0.0308 | met (stretch) |
| inl | inl.inl_mv | ≤ 2.25 mV | 0.637 | 0.400 | 0.624 | 0.566 | 0.453 | met |
| noise | noise.noise_ff | ≤ 0.4 fF | 0.328 | 0.322 | 0.322 | 0.328 | 0.323 | met |
| noise_stretch | noise.noise_ff | ≤ 0.25 fF | 0.328 | 0.322 | 0.322 | 0.328 | 0.323 | missed (stretch) |
| offset | offset.vo_offset_mv | ≥ -25, ≤ 25 mV | −2.90 / −0.0844 | – | – | – | – | met (mean −3σ / mean +3σ) |
| wakeup | wake.wake_us | ≤ 5 us | 4.39 | 4.39 | 4.39 | 4.39 | 4.39 | met |
| pd_current | pd.ipd_ua | ≤ 2 uA | 0.0254 | 0.0219 | 0.0276 | 0.163 | 0.113 | met |
| phase_margin | loop.pm_deg | ≥ 60 deg | 77.0 | 76.3 | 76.7 | 77.0 | 76.3 | met |
| phase_margin_phase1 | loop.pm1_deg | ≥ 45 deg | 90.0 | 72.8 | 84.6 | 89.1 | 81.2 | met |
| startup | startup.start_us | ≤ 5 us | 0.0759 | 0.129 | 0.115 | 0.0528 | 0.0855 | met |
| power | power.power_mw | ≤ 2.2 mW | 0.682 | – | – | – | – | met |
| model_agreement | model.error_mv | ≤ 4.5 mV | 1.24 | 1.11 | 1.66 | 1.48 | 1.75 | met |
| logic_bench | seqbench.failures | ≤ 0 | 0 | – | – | – | – | met (RTL and netlist) |
| logic_reset | seqbench.unknown_outputs | ≤ 0 | 0 | – | – | – | – | met (RTL and netlist) |
| flow_violations | seqflow.violations | ≤ 0 | 0 | – | – | – | – | met |
| flow_slack_slow | seqflow.slack_slow_ns | ≥ 0 ns | 0.598 | – | – | – | – | met (hold; ss, −40 C, 1.60 V) |
| flow_slack_fast | seqflow.slack_fast_ns | ≥ 0 ns | 0.159 | – | – | – | – | met (hold; ff, −40 C, 1.95 V) |
| ready_error | wake.ready_error_pct | ≤ 0.1 % | 0.00296 | 0.00626 | 0.00557 | 0.00336 | 0.00217 | met |
| function_ext_tt | convert.span_v | ≥ 0.882, ≤ 0.918 V | 0.899 | – | – | – | – | met |
| wakeup_ext_tt | wake.wake_us | ≤ 5 us | 4.39 | – | – | – | – | met |
| pd_ibias | pd.ipd_ibias_ua | ≤ 0.1 uA | 3.7e−6 | 1.6e−6 | 5.1e−5 | 0.00017 | 0.00016 | met |
| phase_gap | phases.gap_ns | ≥ 2 ns | 7.97 | 9.82 | 12.7 | 7.47 | 9.54 | met |
| phase_gap_max | phases.gap_max_ns | ≤ 15 ns | 8.34 | 10.2 | 13.3 | 7.73 | 9.99 | met |
| phase_early | phases.early_ns | ≥ 1 ns | 2.36 | 3.60 | 3.36 | 1.91 | 2.82 | met |
| strobe_lead | phases.strobe_lead_ns | ≥ 2 ns | 5.04 | 7.90 | 7.13 | 3.92 | 5.84 | met |
| model_gain_tt | model.span_v | ≥ 0.882, ≤ 0.918 V | 0.899 | – | – | – | – | met |
| offset_corners | offset.vo_offset_mv | ≥ -25, ≤ 25 mV | – | −4.66 / −2.53 | −5.91 / −2.76 | 3.19 / +7.94 | −7.43 / −2.80 | met (mean −3σ / mean +3σ) |
| phase_gap_mismatch | phases.gap_ns | ≥ 2 ns | 7.83 to 8.10 | 9.58 to 10.0 | – | – | – | met (10 samples) |
| strobe_lead_mismatch | phases.strobe_lead_ns | ≥ 2 ns | 4.81 to 5.25 | 7.43 to 8.35 | – | – | – | met (10 samples) |
| memory | settle.memory_mv | ≥ -0.1, ≤ 0.1 mV | −0.0232 | −0.0283 | −0.0118 | −0.0225 | −0.0282 | met |
| core_area | hs_ota.area_um2 | reported | 29629 µm² | – | – | – | – | measured (stretch) |

The two drawn blocks have configurations of their own (kind analog), each with a short bench of
the block alone on its extracted netlist and its real load. Both ended SIGNOFF PASS in the same
CI run, with KLayout and Magic DRC, netgen LVS and extraction passed.

| Block | Row | Limit | tt | ss_cold | ss_hot | ff_hot | ff_hot_1v62 | Area |
|---|---|---|---|---|---|---|---|---|
| hs_ota | phase margin alone in its phase-2 network | ≥ 60 deg | 76.6 | 80.5 | 78.7 | 73.3 | 73.1 | 29629 µm² (138.5 × 213.9 µm) |
| hs_switches (with C2) | net off-state current into sense at 105 C, vout 0.35 to 1.5 V | ≤ 10 pA | 6.82 | 6.10 | 6.10 | 7.54 | 6.11 | 1620 µm² |

The planted faults of that run were each caught (137 s):

| Fault | Kind | Patch on | Caught by |
|---|---|---|---|
| drive pins of hs_switches swapped at the top level | circuit | circuit/hinge_sense.spice | function_tt |
| C2 drawn at twice its area (L typed as twice W) | circuit | layout/core.py | model_gain_tt |
| drive switches drawn on swapped phases | layout | layout/core.py | function_tt |
| C2's plates swapped in the layout script | layout | layout/core.py | LVS of hs_switches |
| count captured one rising edge late | logic | rtl/hs_sequencer.sv | logic_bench |

### Margin

The first release met noise by 0.3% and settled on the extracted core to 0.062%, most of it
from vout kicking the OTA's filtered bias nodes. We changed four things:
- The filtered bias nodes nbias_quiet and nbias_sink are drawn in rows of their own, beside vss
  tracks and spines and under no plate. Read from build/signoff/hs_ota/netlists/hs_ota.spice of
  `signoff run signoff/hs_ota.toml`, every net but vss, vdd, nbias, sink_ref and the filters' own
  segments couples 0.13 fF into nbias_quiet and 0.06 fF into nbias_sink, and nothing joins the two
  (28 and 44 fF in the first release's extraction, `signoff run signoff/hs_ota.toml` on ec23672).
  The compact layout below keeps them under the plates instead, at 0.29 and 0.33 fF. Settling at 1 MS/s is 0.0059% to 0.0304% on the extracted core of 20ccb24, and
  the 2 MS/s stretch row is met at every corner (0.0131% to 0.0332%). We aimed at 0.03% at 1 MS/s;
  ff_hot reads 0.0304%, most of it the droop of the extracted sense leakage over the bench's 4 µs
  reference phase (the loaded view reads 0.0103% there; see below).
- The OTA's sink runs from a strong-inversion reference of its own (40 µA), which halves its
  channel noise, and the phase-1 capacitance is 27 pF in four plates.
- 2 kΩ of poly in series with S1 sets a floor under S1's resistance, so that S1 and the sense node
  filter the output stage's noise at the fast corners too.
- The settle, offset and wake benches read their samples at reltol 1e-5; at 1e-4 the wake bench
  showed up to 0.56 mV of the simulator's own error (doc/failures/wake-numerical-noise.md).

The noise row is 0.322 to 0.328 fF on the extracted core and 0.329 to 0.335 fF on the schematic
(`signoff sim signoff/hinge_sense.toml noise --schematic` on the circuits of commit 744542b),
against the 0.34 fF that we aimed at. The plan's own lever, a larger phase-1 capacitor with the tail and pair scaled,
made it worse (0.417 fF); the three attempts are in doc/failures/ota-noise-margin-attempt-1.md to
attempt-3.md with their term-by-term tables. The phase-1 loop holds 72.8° to 90.0° at the locked
corners on the extracted core and 62.5° or more at every crossing, against the plan's 55°. The
OTA grew from 16385 to 29629 µm² and the supply power at tt from 0.526 to 0.682 mW (the CI runs
of c67a695 and 20ccb24, extracted core). The compact layout below brings the OTA to 21667 µm².

Two limits of the design at 2 MS/s are not rows: the memory figure reads 0.83 mV at ss_cold when
dC steps 0.2 of a period into phase 1, since the 300 ns phase 1 leaves the autozero about eight
of its 37 ns time constants (doc/failures/settle-memory-step-timing.md), and a proof mass that
jumps full scale late in phase 1 leaves more. The settle bench skips its memory run at 2 MS/s, so
CI prints no memory figure there; the figure above comes from copies of the CI's extracted ss_cold
decks that keep the memory run.

### Compact OTA layout

After the CI runs above we redrew hs_ota so that its four phase-1 plates cover every row but the
input pair's. A vss sheet of metal 2 lies between the plates and the three filtered rows (the
tail's filter, the sink filter's bypass and the sink's filter), whose filtered tracks run under it
in metal 1, and the filtered gates carry poly contacts only under their metal contacts
(doc/failures/layout-plane-contact-coupling.md, layout-plane-neighbours.md). hs_switches is
drawn as before and extracts the same line for line.

The table compares the layout of 20ccb24, as drawn by commit 1bb415d, with the compact one. The
couplings are summed from build/signoff/hs_ota/netlists/hs_ota.spice of `signoff run
signoff/hs_ota.toml` over every net but vss, vdd, nbias, sink_ref and the filters' own segments.
The bench figures come from `signoff sim signoff/hinge_sense.toml` on the extracted core
(settle with -j 2).

| Figure | Run | Before | Compact |
|---|---|---|---|
| hs_ota.area_um2 | `signoff run signoff/hs_ota.toml` | 29629 (138.5 × 213.9 µm) | 21667 (138.5 × 156.4 µm) |
| into nbias_quiet (fF) | same, extraction | 0.13 | 0.29 |
| into nbias_sink (fF) | same, extraction | 0.06 | 0.33 |
| inn to vss (fF) | same, extraction | 9.66 | 9.67 |
| vout to vss (fF) | same, extraction | 201.6 | 622.5 |
| stage1 to vss (fF) | same, extraction | 35.5 | 34.0 |
| slow to vss (fF) | same, extraction | 57.0 | 53.6 |
| OTA alone, phase margin, worst corner (deg) | same, block bench | 73.1 (ff_hot_1v62) | 71.0 (ff_hot_1v62) |
| settle.error_pct, ff_hot (%) | `settle --corner ff_hot` | 0.0304 | 0.0318 |
| settle.error_pct at 2 MS/s, ff_hot (%) | same | 0.0332 | 0.0361 |
| settle.memory_mv, ff_hot (mV) | same | −0.0225 | −0.0295 |
| noise.noise_ff, ff_hot (fF) | `noise --corner ff_hot` | 0.328 | 0.328 |
| loop.pm_deg, ss_cold (deg) | `loop --corner ss_cold` | 76.3 | 74.7 |
| loop.pm1_deg, ss_cold (deg) | same | 72.8 | 72.5 |

The plane lies under the plates' bottom plate, which is vout, and adds 421 fF from vout to vss.
That costs about 2° of phase margin. The plane covers the filtered rows and 6 µm round them only,
since the other rows were under the plates before and need no shield. Every other figure of this
README comes from the layout of 20ccb24. We have not run the whole sign-off on the compact layout.

### Loaded view against extracted

circuit/{cell}.spice are the LVS netlists and hold no ideal part, so the drawn wiring lives in
the extraction alone. The loaded view (`loaded/view.py`, run by `make loaded`) writes each block's
schematic into build/loaded/ with the couplings of 2 fF or more that Magic extracts on sense,
vout and across C2, read from the current build/signoff/hs_ota/netlists/hs_ota.spice and
build/signoff/hs_switches/netlists/hs_switches.spice that `signoff run signoff/hs_ota.toml` and
`signoff run signoff/hs_switches.toml` write. It stops with a message when either is missing or
unreadable. C2's bottom plate now carries its own couplings of 2 fF or more too, which the
earlier typed list left out. loaded/hinge_sense.toml, outside signoff/,
runs convert, settle, inl and noise on it at the five corners, so CI does not run them twice.
The loaded figures come from `make loaded` on commit 744542b (2026-12-25), whose circuits,
layout script, loaded view and benches are those of 20ccb24; the extracted ones from the CI run
above. Both are of the layout before the compact one.

| Figure | Netlist | tt | ss_cold | ss_hot | ff_hot | ff_hot_1v62 |
|---|---|---|---|---|---|---|
| convert.span_v (V) | loaded view | 0.8995 | 0.7927 | 0.7942 | 1.0265 | 1.0232 |
|  | extracted core | 0.8989 | 0.7925 | 0.7939 | 1.0256 | 1.0229 |
| settle.error_pct (%) | loaded view | 0.00625 | 0.00689 | 0.00737 | 0.0103 | 0.00408 |
|  | extracted core | 0.00591 | 0.0121 | 0.0248 | 0.0304 | 0.0258 |
| settle.error_pct at 2 MS/s (%) | loaded view | 0.00975 | 0.00951 | 0.00928 | 0.0144 | 0.00763 |
|  | extracted core | 0.0131 | 0.0151 | 0.0251 | 0.0332 | 0.0308 |
| inl.inl_mv (mV) | loaded view | 0.604 | 0.486 | 0.566 | 0.525 | 0.412 |
|  | extracted core | 0.637 | 0.400 | 0.624 | 0.566 | 0.453 |
| noise.noise_ff (fF) | loaded view | 0.330 | 0.325 | 0.325 | 0.333 | 0.328 |
|  | extracted core | 0.328 | 0.322 | 0.322 | 0.328 | 0.323 |

function_tt (0.8995 V loaded, 0.8989 V extracted) and noise (0.325 to 0.333 fF loaded, 0.322 to 0.328 fF extracted)
are met on both netlists, and noise is within the 0.34 fF aim on both. The differences have three
causes:
- C2's schematic is 195 fF at tt. The extraction adds 3.4 fF of wiring between sense and C2's
  bottom plate, of which about 2.3 fF is Magic counting the met4 strips over the MIM as wiring.
  The loaded view carries the same 3.4 fF, so the spans agree within 0.1%. The bare schematic read 0.930 V at tt, above the row's
  0.918 V, in a `signoff sim signoff/hinge_sense.toml convert --schematic` run of an earlier state
  of this design (its sink reference at 10 µA, which does not move the gain).
- Magic gives the S1 dummies on sense the whole net's diffusion as their source area (5.97 µm² n+
  and 32.9 µm² p+ in the extracted hs_switches, against 1.54 and 15 µm² drawn). That adds about
  20 fF to sense (2781 fF extracted, 2760 fF loaded, at tt) and triples the junction leakage into
  it (6.1 to 7.5 pA extracted, 0.9 to 2.0 pA on the schematic). Over the settle bench's 4 µs
  reference phase that leakage droops vout by about 0.15 mV at 105 C, which is why the extracted
  settling error at the hot corners (0.025% to 0.030%) is two to four times the loaded one. We keep
  the extracted figures as they are: they err on the safe side.
- The loaded view holds only the couplings of 2 fF or more on sense, vout and C2. The many
  smaller couplings and drawn areas of the extraction load sense and vout a little more, and filter
  the switches' noise on sense a little more, so the extracted noise is 0.002 to 0.005 fF lower.

Nothing is open in `signoff/pending`: every locked row and every row of the project is met at
every locked corner, on the extracted core where a transistor row is concerned. The two stretch
rows are printed and gate nothing. settling_2msps is met at every corner. noise_stretch is missed
at every corner (0.322 to 0.328 fF against 0.25 fF): under the estimate's method the switches on
sense, the bench's own sources and kT/C alone come to 0.246 to 0.252 fF before any OTA noise
(doc/failures/noise-stretch-floor.md). `make crossings` runs the shortest benches at six more
corners outside CI, on the extracted core as in sign-off; doc/crossings.rst holds what its run on
commit c09a7ae saw (about 18 minutes, beside the `make datasheet` run): of 42 runs none failed and
no row was missed, the 2 MS/s stretch row and the memory row included, and the phase-1 margin is
62.5° at ss_cold_rc_low, the lowest of the crossings.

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

On a clean clone of commit 20ccb24, with PATH=/usr/local/bin:/usr/bin:/bin and an empty HOME,
`make run-tt` took 415 s of wall time on this machine with nothing else running: build/venv from
the system's Python 3.13, the gm/ID tables, the sequencer netlist and the GDS in about half a
minute, and the three benches the rest (the wake bench, two 10 µs whole-circuit runs at
reltol 1e-5, is the longest). `signoff sim` writes each bench's runs into
build/signoff/hinge_sense.sim.BENCH/spec/ (each run's deck, log and raw files, with table.md and
values.csv) and names that folder in its last line.

The test command is `make check`. `make test` runs pytest alone, and
`signoff sim signoff/hinge_sense.toml BENCH --corner tt` runs one bench at one corner.
`make layout` draws the core into build/layout/, `make picture` renders doc/core_layout.png from
it, and `make sizes` prints every block's sizes from the gm/ID tables. `make loaded` runs the
loaded view at the five corners into build/loaded/run/spec (table.md and values.csv). Four targets
make records outside CI and write them into doc/:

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

That `.ci/run` took 1543 s of wall time on a clean clone of commit 20ccb24 on this machine (8
cores, nothing else running), and 1422 s on a clean clone of 31c0d0c (spec check 1256 s, faults
120 s), under `env -i PATH=/usr/local/bin:/usr/bin:/bin` with an empty
HOME, so that build/venv was made from the system's Python 3.13. The spec check of hinge_sense
took 1358 s: the benches at five corners on the extracted core, the model bench at each corner
(its four block runs at once, then the model and the 11-step comparison, about five minutes a
corner), 30 mismatch samples of the offset bench at tt and 10 at each other corner, 10 samples of
the phase timing at tt and ss_cold, the sequencer's Icarus benches (under a second) and its stock
flow (about 90 s). Its four planted faults took 137 s, the two block configurations about 15 s
together, and the build and pytest the rest. The settle bench's memory run and the tighter
tolerance of the wake bench had first taken the spec check to 2142 s; running the model bench's
decks at once, starting the settle and offset benches after 1 µs of phase 1 instead of 2 µs,
limiting settle's time step to 1 ns instead of 0.5 ns (on a copy of its extracted ss_cold deck
the error moved by 0.0003% and the memory by 0.5 µV), and skipping the memory run at 2 MS/s, where
no row reads it, brought it back. Besides the kit,
ngspice, Yosys and `signoff`, CI needs Icarus Verilog and OpenROAD with its flow scripts in
$FLOW_HOME (/opt/orfs/flow where the variable is not set), all on the machine image.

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
| loaded/ | the loaded view's writer (the blocks with their drawn wiring) and its configuration, run by `make loaded` |
| doc/ | the datasheet and its plots, the design-review table, the design failures met, the crossing record and the model's linearity and noise records |
