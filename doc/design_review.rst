Design review findings
======================

The plan was reviewed before design work by reading and hand arithmetic, and again later by a
second reading of the plan and the specification. Each finding below is kept with the case that
fails, its severity, the fix taken and the bench or test that covers it now.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - S1 opens with the OTA in unity gain, so the noise held on sense has the full unity-gain
       bandwidth and reaches vout with gain 1/β ≈ 13. A phase-2 .noise alone under-reads the
       noise at 105 C by about a factor of two.
     - serious
     - The noise estimate adds the phase-1 loop's noise at sense, referred through all of the
       sense capacitance. A second Miller capacitor, switched in during p1, lowers the phase-1
       bandwidth to about 15 MHz.
     - noise bench (noise_p1_ff, noise_ff); tests/test_noise.py and the noise cases of
       tests/test_post.py
   * - R2
     - At ss_cold and 1.62 V the NMOS half of S1 is off at 0.9 V, and its resistance with 2.7 pF
       behind it puts a pole inside the phase-1 loop.
     - serious
     - S1 and the other mid-rail switches are lvt. The switched Miller capacitor keeps the
       phase-1 crossover near 15 MHz, well below S1's pole. A half-size dummy cancels S1's
       charge.
     - loop bench at every corner (pm1_deg, row phase_margin_phase1); offset bench
   * - R3
     - With the cap-low MIM corner C2 is about 173 fF, so the ±20% gain window and the output
       swing of 0.38 to 1.42 V must hold at ff_hot.
     - serious
     - C2 is one plate. The function row checks 0.72 to 1.08 V at every corner, function_tt ±2%
       at tt. The OTA's gain is budgeted over 0.38 to 1.42 V, also at 1.62 V.
     - convert bench at every corner (rows function, function_tt); inl bench
   * - R4
     - With the bench's 10 µA in ibias counted from vdd, or with the bench's digital drivers on
       the macro's vdd, power-down current is misread.
     - serious
     - The ibias source and the digital drivers run from a bench supply. The pd bench counts
       the macro's vdd pin and its ibias pin. The external-bias mode is run through
       power-down.
     - pd bench (pd_current); convert with bias_ext = 1 (row function_ext_tt)
   * - R5
     - With pd released 10 ns after a falling clock edge the wake figure passes even if the
       analog settles late, and at the early alignment READY can flag an unsettled sample.
     - serious
     - The wake bench takes the worst of the two alignments and also prints the error of the
       first sample that READY flags.
     - wake bench (rows wakeup, ready_error); tests/test_wake.py and the wake cases of
       tests/test_post.py
   * - R6
     - The sequencer's flip-flops leak and, if clocked, switch in power-down.
     - minor
     - The sequencer's clock is gated in power-down.
     - pd bench
   * - R7
     - pd is the sequencer's only reset, so a vdd ramp with pd low leaves its state unknown.
     - minor
     - Pin rule: pd is high while vdd ramps. The bias must still start on a ramp with pd low.
     - startup bench (both ramps); seqbench's reset test from an unknown start, RTL and
       netlist (row logic_reset)
   * - R8
     - Whole-circuit runs of about 600 devices at four corners are long.
     - minor
     - Whole-circuit runs only where a row names the whole circuit, each 15 µs or less. INL is
       one transient with dC stepped in phase 1.
     - CI wall time in the README
   * - R9
     - The 2 MS/s stretch row needs a faster phase-2 loop than a single Miller capacitor allows.
     - minor
     - The switched Miller capacitor takes care of phase 1, so phase 2 runs near 120 MHz.
     - settle bench at clock_mhz = 2 (row settling_2msps, stretch)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - phase_req = clk | hold, so only the rise of clk ends phase 2. A next stage that samples
       on clk, a few ns late, samples after S1 has begun to pull vout back to sense, and no pin
       marks an earlier instant.
     - serious
     - hs_phases drives a strobe pin. Strobe falls first at the end of phase 2, and the
       phase-2 switches open only after a minimum delay. The benches sample vout through a kit
       transmission gate on strobe into the 1 pF of the next stage.
     - phases bench (row strobe_lead); every sampling bench reads the held node
   * - S2
     - The ibias diode conducts in every mode, so with pd high the macro sinks 10 µA from the
       chip's reference, five times the power-down limit, while the pd bench counted only vdd.
     - serious
     - A series switch cuts the ibias diode in power-down. The bench feeds ibias from a PMOS
       mirror on the bench supply, which pulls the pin up when the diode is cut, and the pd
       bench adds the ibias pin's current to ipd_ua.
     - pd bench (rows pd_current and pd_ibias)

Review of the first cut
-----------------------

The landed first cut was reviewed with its netlists, the convert, settle, inl and offset benches
at the locked corners and at crossings, and the S1 devices' off-state currents simulated alone.
The fifth corner, ff_hot_1v62 (ff, 1.62 V, 105 C, low R and C), joined the locked limits with
it. The figures named below come from `signoff sim signoff/hinge_sense.toml BENCH` on the
schematic at the five corners, before the core was drawn, and from the whole `signoff run` of
each configuration with hs_ota and hs_switches extracted from their layout, as the README's
results table gives them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - At ff_hot_1v62 S1's lvt PMOS, gate at 1.62 V, leaks 2.3 nA into sense with vout at 1.34 V
       and 22 nA at 1.42 V. settle read 19.5% and inl 45.5 mV there.
     - serious
     - S1's PMOS and its dummy are standard-threshold pfet_01v8, off over the whole output
       range. The n+ and p+ junctions on sense are balanced with long diffusions on the PMOS
       dummy. The net current into sense is 0.9 to 2.0 pA at 105 C on the schematic and 6.1 to
       7.5 pA extracted, against a 10 pA budget.
     - settle and inl at ff_hot_1v62: 0.018% and 0.29 mV on the schematic, 0.062% and 0.31 mV
       extracted; row sense_leak of hs_switches (block bench, extracted);
       doc/failures/switches-sense-leakage.md
   * - R11
     - With the MIM low the top of the range is 1.42 to 1.45 V, 0.17 V under a 1.62 V supply,
       where the second stage's drive device leaves saturation. The phase-2 loop gain at
       ff_hot_1v62 fell from 46.9 dB at 0.9 V to 21.6 dB at 1.45 V.
     - serious
     - The second stage runs at 120 µA with XMdrive at W = 600 in weak inversion, so it stays
       saturated with 0.17 V across it. The loop gain at 1.45 V is 37.4 dB at ff_hot_1v62. The
       slow-branch resistor went to about 1 kΩ to keep the phase-1 margin.
     - inl at every corner: 0.29 mV at ff_hot_1v62 and 0.75 mV worst on the schematic, 0.31 mV
       and 0.94 mV worst extracted; doc/failures/ota-output-headroom.md
   * - R12
     - With no mismatch the offset read -17.0 to +17.2 mV over the four old corners and
       +66.7 mV at ff_hot_1v62.
     - serious
     - The cause was the order of the phases. The drive and plate switches opened while S1 still
       tied the island to the OTA, so part of their charge stayed on it. S1 and its dummies now
       open on the early phase, and the other switches on the late one. Half-size dummies of
       both kinds cancel S1's charge, the NMOS dummy set over the five corners.
     - offset row at tt (30 samples) and row offset_corners at the other four corners (10
       samples each): |mean| + 3σ at most 2.5 mV on the schematic and 2.4 mV extracted;
       doc/failures/switches-early-switch-charge.md
   * - R13
     - The settle figure counts 3.6 µs of droop: 26 pA of junction leakage alone read 0.15% on
       the negative step at ff_hot_1v62.
     - minor
     - The figure stays conservative. Leakage into sense is held by R10's budget.
     - settle at every corner: 0.018% worst at 1 MS/s on the schematic, 0.062% extracted, where
       the extracted junction areas on sense are larger (see the README); row sense_leak
   * - R14
     - Five block benches repeated the same supply, reference, driver and block preamble.
     - minor
     - bench_core in benches/lib/bench_parts.spice holds the references, bias source, control
       drivers, hs_bias, hs_ota and hs_switches. settle, offset, phases, loop and noise use it.
     - the five benches themselves

The fix of R12 changes the plan's phase order, in which the early phase opened the drive and
plate switches. Sampling on the summing node first is the usual bottom-plate order. We checked
that nothing else relied on the old order: the phase-1 loop stays closed until S1 opens, the
OTA's slow-capacitor switch still opens with the late phase, and the phases bench's gaps,
early-to-late delay and strobe lead hold at every corner and under mismatch (rows phase_gap,
phase_early, strobe_lead, phase_gap_mismatch and strobe_lead_mismatch).

Review of the first release
---------------------------

The first release was reviewed with its netlists, layout extraction, benches and model, with
settle, noise and a reversed-history settle run on the extracted core, and with the README's
two commands in a clean environment. The figures named below as "extracted" come from the whole
`signoff run signoff/hinge_sense.toml` that `.ci/run` made on commit 20ccb24, with hs_ota and hs_switches simulated from
their Magic extraction; "schematic" figures come from `signoff sim signoff/hinge_sense.toml
BENCH --schematic` on the same commit, and "loaded" ones from `make loaded` (see the README).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - In the extracted hs_ota, vout coupled 6.5 fF to nbias_quiet and 12.6 fF to nbias_sink,
       and nbias_quiet 13 fF to nbias_sink. Each vout step kicked the tail's bias. settle read
       0.062% at ff_hot_1v62 extracted and 0.019% on the schematic, and 0.114% at 2 MS/s.
     - serious
     - Each filtered bias node has rows of its own with vss tracks and spines on both sides,
       a grounded metal-2 plane between it and the plates over it, and source and drain
       columns set back from its gates. The coupling from every net but vss, vdd, nbias,
       sink_ref and the filters' own segments is 0.29 fF to nbias_quiet and 0.33 fF to
       nbias_sink, and none joins the two, read from
       build/signoff/hs_ota/netlists/hs_ota.spice of `signoff run signoff/hs_ota.toml` on the
       compact layout (0.13 and 0.06 fF with no plate over them, on the layout of 20ccb24). The settle bench
       gained memory_mv, the +100 fF sample after eight at −100 fF less the same sample after
       eight at +100 fF, held to ±0.1 mV by the row memory.
     - settle at every corner, extracted: 0.0059% to 0.0304% at 1 MS/s, 0.0131% to 0.0332%
       at 2 MS/s (settling_2msps met at every corner), memory −0.028 to −0.012 mV;
       doc/failures/layout-bias-filter-coupling.md, settle-memory-step-timing.md
   * - R16
     - Noise read 0.399 fF at ff_hot extracted and 0.411 fF on the schematic, against
       0.4 fF, and function_tt 0.929 V on the schematic, because the drawn wiring across C2
       was in the extraction alone.
     - serious
     - The sink runs from a strong-inversion reference of its own, the phase-1 capacitance is
       27 pF in four plates, and 2 kΩ of poly in series with S1 filters the output stage's
       noise at the fast corners. Three attempts are recorded with their term-by-term
       tables. The loaded view carries the drawn wiring for the schematic runs.
     - noise row: 0.322 to 0.328 fF extracted, 0.329 to 0.335 fF on the schematic, and the
       loaded view's figures in the README; doc/failures/ota-noise-margin-attempt-1.md to
       attempt-3.md, noise-stretch-floor.md
   * - R17
     - The model's C2, bow and offset come from the settle and offset benches, which are the
       transistors' own transfer at three of the eleven points it is compared at.
     - moderate
     - Every parameter comes from a block run other than the transfer: C2 from the noise
       bench's fixture, the phase-2 feedback factor and loop gain from the loop bench at
       100 Hz, the OTA's input against its output move from an open-loop DC sweep
       (benches/open_loop.sp), the offset from the offset bench and the time constant from the
       settle bench's step. The model solves the charge balance on sense with that finite gain
       and predicts vout as strobe begins to fall, which is compared with the transistors' vout
       at that instant in the same inl run.
     - model_agreement at every corner and model_gain_tt, with the planted C2 fault (C2 drawn
       at twice its area) failing model_gain_tt through the noise bench's C2;
       doc/failures/model-strobe-kick.md
   * - R18
     - With a system Python 3.13 and a bare environment, the first make step stopped at
       "externally-managed-environment" (PEP 668).
     - serious
     - The build makes build/venv from requirements.txt with the interpreter that
       PYTHON_BASE names (python3 by default), and records that interpreter in the
       environment's stamp, so a different one rebuilds it. The Makefile and every command of
       signoff/*.toml run build/venv/bin/python by its relative path.
     - `make layout`, `make test` and `.ci/run` in clean clones under
       `env -i PATH=/usr/local/bin:/usr/bin:/bin` with an empty HOME (README)
   * - R19
     - S1 is 5.5 kΩ at ss, 1.62 V, −40 C, and its pole sat on the 9.2 MHz phase-1 crossover:
       pm1 = 47.6° at ss_cold_rc_low.
     - moderate
     - The 27 pF of slow capacitance puts the phase-1 crossover at 4.1 to 7.7 MHz, and the
       slow branch's 1 kΩ zero near 6 MHz, with S1 and its poly as drawn.
     - loop at the locked corners: pm1 = 72.8° to 90.0° extracted; `make crossings`, whose
       record is doc/crossings.md
   * - R20
     - crossings/run.py parses signoff's printed verdicts, the README and the datasheet keep
       the same tables by hand, and the model types its sensor figures apart from the bench.
     - minor
     - The parser is gone. `make crossings` runs the crossings configuration as one
       `signoff sim` and keeps the table that signoff writes as doc/crossings.md, headed by
       the command and the commit. The sensor and full scale are typed once, in
       benches/lib/bench_parts.spice. The results tables of the README and the datasheet are
       written by `make tables` (hinge_sense/tables.py) from a named run's values.csv, the
       LEF, the GDS and the sequencer's build summary.
     - `make crossings`; `make tables`, with pytest cases of its reading and worst-picking

Review of the second-release plan
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Halving the OTA's phase-1 power left 0.343 fF, and the pair's gm cancels to first order,
       so the plan's 0.34 fF needed a term-by-term budget.
     - serious
     - The budget was kept term by term in each attempt. The phase-1 capacitance with the tail
       and pair scaled (the plan's lever) read 0.417 fF, because the noise above the
       crossover comes from the output stage and reaches sense through S1. The fixes of R16
       cut that share instead: at ff_hot extracted, phase 1 0.272 fF (switches 0.190, bench
       0.102, OTA 0.166), phase 2 0.140 fF and kT/C 0.118 fF.
     - noise row at every corner; doc/failures/ota-noise-margin-attempt-1.md to attempt-3.md
   * - P2
     - With S1's real resistance a larger phase-1 crossover would leave about 38°.
     - serious
     - The crossover went down, not up (R19), so pm1 holds 55° or more at the locked corners
       and the crossings with S1 and its poly as drawn.
     - loop at the locked corners; `make crossings`
   * - P3
     - The floorplan does not fit: the OTA's input pair is on its lower left and the
       sequencer's routed die is 50 × 50 µm.
     - serious
     - layout/macro.py places hs_switches under the OTA's input pair with the two blocks'
       spines in line, so sense runs 13 µm straight up from one block into the other. hs_phases
       and hs_bias stand in a column on the left, and the sequencer's routed die (50 × 49 µm)
       takes the top of that column, far from sense. Analog pins leave at the bottom edge and
       digital pins at the top, all in metal 3. The macro is 239.98 × 220.81 µm.
     - signoff/hinge_sense_macro.toml (DRC, LVS, LEF, extraction, convert at every corner); the
       top cell's own spacing and 5 µm checks in layout/macro.py
   * - P4
     - Wire loads in the schematic break LVS, and growing XC2 to carry them fails the 1% size
       rule.
     - serious
     - circuit/{cell}.spice stay free of ideal parts. loaded/view.py writes the loaded view
       (build/loaded/{cell}.spice) with the drawn couplings of 2 fF or more on sense, vout and
       C2's plates, read from the current extraction of each drawn block, and
       loaded/hinge_sense.toml, outside signoff/, simulates it.
     - `make loaded` at the five corners, in the README beside the extracted figures
   * - P5
     - The routed sequencer will not match build/hs_sequencer.spice, since the stock flow
       synthesises again and buffers ports.
     - serious
     - The flow runs once, in `make sequencer`. Its final netlist, written as SPICE of kit
       cells, is build/hs_sequencer.spice, and its routed GDS, with the ports labelled as that
       subcircuit's, is build/layout/hs_sequencer.gds, which every whole-circuit row simulates
       extracted. seqflow judges that run and fails when it is missing or older than its
       sources.
     - `signoff extract signoff/hinge_sense.toml hs_sequencer`; seqbench on the flow's
       netlist; tests/test_seqflow.py

Review of the second release
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - The autozero did not settle at 2 MS/s: 27 pF behind about 1 kΩ of poly and its switch,
       with a 120 µA tail, left a slow doublet of about 40 ns at ss_hot, and the memory figure
       at 2 MS/s read 0.83 mV at ss_cold. The memory run was skipped at 2 MS/s.
     - serious
     - Tail 240 µA with the pair and loads doubled, sink 360 µA so that it can pull vout down
       while the tail's current flows through the slow capacitor, drive at L = 0.5, four slow
       resistors (zero near 11 MHz), and S1 an NMOS of W = 14 with 1.5 kΩ of poly. Three
       attempts are in doc/failures/autozero-2msps-attempt-1.md to attempt-3.md. The settle
       bench runs its memory run at both rates with dC stepped 0.3 µs before S1 opens.
     - settle at every corner, extracted (rows memory and memory_2msps); loop (pm1); noise;
       `make crossings`
   * - R22
     - The offset followed the supply: 10.7 mV between 1.62 and 1.98 V at ff and 105 C, since
       S1 sent more of its charge to sense than its dummy cancelled.
     - moderate
     - S1 is an NMOS alone. Its dummies turn on through slow inverters after S1 has opened, and
       their widths were set at both supply ends of each process and temperature on the
       extracted core (doc/failures/switches-offset-supply.md). An off PMOS balances the
       leakage into sense (switches-leak-gidl.md). Two crossing corners remain outside 2 mV
       (+4.4 mV at ff_cold_1v98, −3.3 mV at ss_hot_rc_low), listed in the README.
     - offset bench at every corner (row offset_supply, 2 mV); hs_switches' leak row
   * - R23
     - hs_ota was 138.5 × 213.9 µm with 30 µm of empty height under its upper plates.
     - moderate
     - A vss sheet of metal 2 between the slow plates and the filtered rows, so that the plates
       cover every row but the input pair's. With the devices of R21 the OTA is 152.6 × 156.4
       µm (23,870 µm²).
     - hs_ota's area row; coupling into the filtered nodes read from the extraction (README)
   * - R24
     - `.ci/run` used 177 CPU-minutes, about 90 minutes on a machine of two cores.
     - serious (for landing)
     - Runs end once their samples are taken, time steps are capped where the edges set their
       own, the phases bench reads its first period, the offset bench its first sample, the
       memory run stops after its ninth sample, and the model bench takes one normal period.
       No row, corner or sample count was cut. `.ci/run` took 79 CPU-minutes on 2159b26.
     - `.ci/run` under `time`, README
   * - R25
     - With 48 pF more on vout, which the datasheet offers, the extracted phase-2 margin is 47.5
       to 48.3° (a loop run that no bench keeps).
     - minor
     - The datasheet says phase_margin holds with the next stage alone.
     - no bench
