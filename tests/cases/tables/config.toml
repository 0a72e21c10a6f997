include = "limits.toml"

[[spec]]
name = "gap"
figure = "phases.gap_ns"
min = 2
unit = "ns"
samples = 2

[[spec]]
name = "area"
figure = "hs_ota.area_um2"
unit = "um2"
stretch = true
