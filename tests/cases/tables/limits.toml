[[corner]]
name = "tt"

[[corner]]
name = "ss_cold"

[[corner]]
name = "ff_hot"

[[spec]]
name = "span"
figure = "convert.span_v"
min = 0.72
max = 1.08
unit = "V"

[[spec]]
name = "error"
figure = "settle.error_pct"
max = 0.1
unit = "%"

[[spec]]
name = "offset"
figure = "offset.vo_offset_mv"
min = -25
max = 25
unit = "mV"
samples = 30
statistic = "3sigma"
