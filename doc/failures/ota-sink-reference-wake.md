# hs_ota: sink reference too slow after power-down

**Case.** With the sink on a diode of its own at 10 µA (noise margin, attempt 2 on), the inl bench on the schematic read 1.83 mV at ss_hot, 1.70 mV at ss_cold and 1.06 mV at tt, against 0.77, 0.74 and 0.69 mV before. The −100 fF end of the sweep sat 2.2 mV above its settled value.

**Cause.** Until ready rises, the sink filter's bypass ties its 8.4 pF to sink_ref, and the 10 µA of the reference diode had to charge it to 0.85 V. The inl bench runs with count = 1, so ready rises about 1 µs after pd falls, when nbias_sink stood at 0.76 V. The filter then finished the climb with its own 1.7 µs time constant, and the second stage's current drifted through the first samples (nbias_sink 0.815 V at 3 µs, 0.848 V at 13 µs).

**Fix.** The reference runs at 40 µA (XMsrefn W = 20, the PMOS mirror W = 16, XMsinkref W = 5, so the sink is three reference units). The same inl decks, run again with this change: 0.60 mV at ss_hot, 0.50 mV at ss_cold and 0.63 mV at tt. The supply current rises by 60 µA.
