* {{ block }}: supply current with the output settled high and settled low
{# the cell is bistable only near zero input, so each operating point at an overdrive has one state #}
{% set OVERDRIVE = spec.stimulus.overdrive_mv / 1000 %}
vsup vdd 0 {vdd}
* the reference current, from the supply so that it counts in the supply current
ibias vdd ibias {{ spec.bias.nominal_ua }}u
xdut vdd 0 inp inn ibias out {{ block }}
cload out 0 {{ spec.load.capacitance_ff }}f
* the common mode, also read back by the control block
vcmref ncm 0 {vcm}
* half the differential input above the common mode and half below
vp inp ncm dc {{ OVERDRIVE / 2 }}
vn inn ncm dc {{ -OVERDRIVE / 2 }}
.control
* vectors of the const plot, which outlive each operating point's plot
let idd_high_ua = 0
let idd_low_ua = 0
let out_high_v = 0
let out_low_v = 0
let vdd_run = 0
let vcm_run = 0
op
let idd_high_ua = -i(vsup) * 1e6
let out_high_v = v(out)
let vdd_run = v(vdd)
let vcm_run = v(ncm)
if out_high_v < 0.9 * vdd_run
  echo "Error: OUT is not high with the input at +{{ spec.stimulus.overdrive_mv }} mV"
end
alter vp dc = {{ -OVERDRIVE / 2 }}
alter vn dc = {{ OVERDRIVE / 2 }}
op
let idd_low_ua = -i(vsup) * 1e6
let out_low_v = v(out)
if out_low_v > 0.1 * vdd_run
  echo "Error: OUT is not low with the input at -{{ spec.stimulus.overdrive_mv }} mV"
end
destroy all
let vdd = vdd_run
let vcm = vcm_run
print vdd vcm
print out_high_v out_low_v
print idd_high_ua idd_low_ua
.endc
.end
