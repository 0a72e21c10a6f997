# hs_ota: filtered rows under the plates coupled to their neighbours

**Case.** With sparse contacts on the filtered gates (doc/failures/layout-plane-contact-coupling.md),
build/signoff/hs_ota/netlists/hs_ota.spice still gave 0.78 fF into nbias_quiet and 0.85 fF into
nbias_sink from switched and output nets, 0.28 fF of each from the other filtered node, which
the first release kept apart entirely. The bypass of the sink filter then sat below the sink row,
outside the plates.

**Cause.** The sink's filtered track lay 3.6 um from the gate of the tail's filter capacitor, and
the nmos row's vout track 1.8 um from the tail's filtered track, both inside Magic's 8 um fringe
halo, with the plate over the gaps between them. The nbias_sink spine ran from the bypass under
the sink row to the track above it, across the vout, ready and readyb tracks.

**Fix.** 8 um of plane between each filtered track and the next row gave 0.30 and 0.33 fF (4 um
gave 0.33 and 0.35 fF). The bypass then went back between the two filtered rows, under the plane,
with its filtered track outermost so that no riser of vdd or sink_ref crosses it, which parts the
filtered rows by itself and keeps the nbias_sink spine two tracks long. Only the row above the
tail's filtered track keeps its 8 um. `signoff run signoff/hs_ota.toml` gave 0.29 fF into
nbias_quiet (0.21 of it tail, 0.06 vout) and 0.33 fF into nbias_sink (0.32 vout), nothing
between the two, at 21,667 um2.
