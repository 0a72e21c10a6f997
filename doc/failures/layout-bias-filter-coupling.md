# Layout: output and phase lines coupled into the filtered biases

**Case.** In the first extracted hs_ota, vout coupled 6.5 fF to nbias_quiet and 12.6 fF to nbias_sink, nbias_quiet 13 fF to nbias_sink, and nbias_sink 11.7 fF to pdb and 1.9 fF to p1. Every vout step kicked the tail's bias, which recovered in about 0.3 µs. settle read 0.062% at ff_hot_1v62 extracted against 0.019% on the schematic.

**Cause.** The tail and the sink were one interdigitated device, with gates on nbias_quiet and nbias_sink beside drains on tail and vout, and their met2 tracks ran at 0.6 µm pitch beside switching tracks. Magic also counts a drain's contact column and the gate's contact strip as wiring, about 0.055 fF per µm of drain edge.

**Fix.** Each filtered node has rows of its own (tail group, bypass, sink group), outside the slow plates and with vss tracks on both sides of its tracks and vss spines on both sides of its spine. A source or drain column that faces a filtered gate across the channel stands 3 µm back from the gate. The slow plates keep 6 µm from the tail row and the Miller plate 7 µm from the sink row, since Magic's fringe reaches 8 µm. From build/signoff/hs_ota/netlists/hs_ota.spice of `signoff run signoff/hs_ota.toml`, the coupling from every net but vss, vdd, nbias, sink_ref and the filters' own segments is 0.13 fF to nbias_quiet (0.10 fF of it tail) and 0.07 fF to nbias_sink, and no capacitor joins the two. The OTA grew from 16,385 to 29,629 µm², most of it for the four slow plates, which may only cover the main rows.
