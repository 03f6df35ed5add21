* {{ block }}: supply current settled at large differential inputs, with the output high and low
{# a PWM loop drives the comparator far beyond the overdrive of the supply bench on every cycle: the load nodes
   then sit at their floor and ceiling and the decision and output stages at their held currents. Each point
   is an operating point of its own with one output state, from +-100 and +-300 mV about the row's common
   mode and from the two ends of the common-mode range, one input at each #}
{% set LOW, HIGH = spec.stimulus.common_mode_range_v %}
{% set POINTS = [(0.05, -0.05), (-0.05, 0.05), (0.15, -0.15), (-0.15, 0.15)] %}
vsup vdd 0 {vdd}
* the reference current, from the supply so that it counts in the supply current
ibias vdd ibias {{ spec.bias.nominal_ua }}u
xdut vdd 0 inp inn ibias out {{ block }}
cload out 0 {{ spec.load.capacitance_ff }}f
* the common mode, also read back by the control block
vcmref ncm 0 {vcm}
vp inp ncm dc 0
vn inn ncm dc 0
.control
* vectors of the const plot, which outlive each operating point's plot
let idd_large_high_ua = 0
let idd_large_low_ua = 0
let idd_large_ua = 0
let points_high = 0
let points_low = 0
let vdd_run = 0
let vcm_run = 0
let idd_now = 0
let out_now = 0
{# one operating point, counted in the greatest current of the output state that the input sets #}
{% macro point(plus, minus, where, first=False) %}
alter vp dc = {{ plus }}
alter vn dc = {{ minus }}
op
let idd_now = -i(vsup) * 1e6
let out_now = v(out)
{% if first %}
let vdd_run = v(vdd)
let vcm_run = v(ncm)
{% endif %}
{% if plus > minus %}
if out_now < 0.9 * vdd_run
  echo "Error: OUT is not high with {{ where }}"
end
let points_high = points_high + 1
if idd_now > idd_large_high_ua
  let idd_large_high_ua = idd_now
end
{% else %}
if out_now > 0.1 * vdd_run
  echo "Error: OUT is not low with {{ where }}"
end
let points_low = points_low + 1
if idd_now > idd_large_low_ua
  let idd_large_low_ua = idd_now
end
{% endif %}
{% endmacro %}
{% for plus, minus in POINTS %}
{{ point(plus, minus, "the input at %+g mV" % ((plus - minus) * 1000), first=loop.first) }}
{%- endfor %}
* the two ends of the common-mode range: each input at one end, the common mode source at 0 V
alter vcmref dc = 0
{% for plus, minus in [(HIGH, LOW), (LOW, HIGH)] %}
{{ point(plus, minus, "INP at %g V and INN at %g V" % (plus, minus)) }}
{%- endfor %}
let idd_large_ua = idd_large_high_ua
if idd_large_low_ua > idd_large_high_ua
  let idd_large_ua = idd_large_low_ua
end
destroy all
let vdd = vdd_run
let vcm = vcm_run
print vdd vcm
print points_high points_low
print idd_large_high_ua idd_large_low_ua idd_large_ua
.endc
.end
