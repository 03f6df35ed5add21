kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.2
temp = 85
res = "high"
cap = "high"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.2
temp = 85
res = "low"
cap = "low"

[[spec]]
name = "delay_rise"
figure = "delay.tpd_rise_ns"
max = 3.0
unit = "ns"
at = {vcm = 0.6}

[[spec]]
name = "supply_current_high"
figure = "supply.idd_high_ua"
max = 150
unit = "uA"
at = {vcm = 0.6}

[[spec]]
name = "hysteresis"
figure = "hyst.hyst_mv"
min = 2
max = 10
unit = "mV"
at = {vcm = 0.6}

[[spec]]
name = "offset_yield"
figure = "offset.vos_within_limit"
min = 0.95
statistic = "mean"
samples = 40
corners = ["ss"]
reason = "the specification names the ss corner at 1.08 V for offset"
unit = "1"
at = {vdd = 1.08, vcm = 0.54}

[[spec]]
name = "area"
figure = "comparator.area_um2"
max = 4000
unit = "um2"

[[spec]]
name = "delay_rise_paper"
figure = "delay.tpd_rise_ns"
max = 0.56
unit = "ns"
stretch = true
corners = ["tt"]
reason = "the reference design value is typical"
at = {vcm = 0.6}

[[spec]]
name = "offset_paper"
figure = "offset.vos_mv"
max = 12
unit = "mV"
stretch = true
samples = 40
statistic = "3sigma"
at = {vcm = 0.6}
