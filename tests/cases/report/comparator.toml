include = "signoff/comparator.limits.toml"

[[cell]]
name = "comparator"
layout = "build/gds/comparator.gds"
ports = "VDD VSS INP INN IBIAS OUT"

[[bench]]
name = "delay"
deck = "build/benches/comparator/delay.sp"

[[bench]]
name = "supply"
deck = "build/benches/comparator/supply.sp"

[[bench]]
name = "hyst"
deck = "build/benches/comparator/hyst.sp"

[[bench]]
name = "offset"
deck = "build/benches/comparator/offset.sp"

[[spec]]
name = "hysteresis_mismatch"
figure = "offset.hyst_mv"
min = 2
max = 10
samples = 3
corners = ["ss"]
reason = "judged on the samples of offset_yield"
unit = "mV"
at = {vdd = 1.08, vcm = 0.54}

[[spec]]
name = "hysteresis_sweep"
figure = "hyst.hyst_mv"
min = 2
max = 10
unit = "mV"
at = {vcm = [0.2, 1.0]}

[[spec]]
name = "offset_sigma"
figure = "offset.vos_mv"
max = 5
stretch = true
samples = 40
statistic = "sigma"
corners = ["ss"]
reason = "judged on the samples of offset_yield"
unit = "mV"
at = {vdd = 1.08, vcm = 0.54}
