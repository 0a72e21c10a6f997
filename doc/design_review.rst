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
     - startup bench (both ramps)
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
