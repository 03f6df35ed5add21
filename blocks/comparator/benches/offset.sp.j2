{% import "benches/hyst.sp.j2" as trips with context %}
* {{ block }}: input offset of one mismatch sample, from the trip search and from slow ramps
{# the ramps lag the trip points by the flip time at RATE, the rising one more than the falling one,
   so half the difference stays in vos_tran_mv. In the logs of the sign-off of commit 0787e34 (40
   samples at ss, 1.08 V, vcm 0.54 V, on the extracted layout) the rising ramp lagged by 48 to 65 uV
   and the falling one by 22 to 29 uV, and vos_tran_mv differed from vos_mv by 21 uV at most. #}
{# ramp rate, V/s #}
{% set RATE = 1e-3 / 1e-6 %}
{# each ramp runs from RAMP_BEFORE short of the trip found by the search to RAMP_AFTER past it, in V #}
{% set RAMP_BEFORE = 0.5e-3 %}
{% set RAMP_AFTER = 0.5e-3 %}
{# time step bound over the whole ramp, 2 uV of input at RATE #}
{% set RAMP_TMAX_NS = 2 %}
{% set RAMP_NS = (RAMP_BEFORE + RAMP_AFTER) / RATE * 1e9 %}
{% set RAMP_END_NS = trips.PREP_NS + trips.EDGE_NS + trips.SETTLE_NS + trips.APPROACH_NS + RAMP_NS %}
{#- the slow ramp of side s through the trip TRIP (V of vd); the input at which OUT crosses vdd/2 goes to RESULT #}
{% macro ramp(s, trip, result, name) %}
* slow ramp through the {{ name }} trip
{{ trips.prepare(s) }}
{{ trips.path(s, "prep", s ~ " * " ~ trip ~ " - " ~ (RAMP_BEFORE + trips.APPROACH), s ~ " * " ~ trip ~ " - " ~ RAMP_BEFORE, s ~ " * " ~ trip ~ " + " ~ RAMP_AFTER, RAMP_NS) }}
tran 0.1n {{ "%g" | format(RAMP_END_NS) }}n 0 {{ RAMP_TMAX_NS }}n
let vd = v(inp) - v(inn)
{# OUT that has not crossed by the end of the ramp fails the measure, which voids the run #}
meas tran {{ result }}_v find vd when v(out)=$&vhalf {{ "rise" if s > 0 else "fall" }}=1
let {{ result }} = {{ result }}_v
destroy all
{%- endmacro %}
{{ trips.circuit() }}
.control
{{ trips.setup() }}
let ramp_rise = 0
let ramp_fall = 0
{{ trips.search() }}
{{ ramp(1, "trip_rise", "ramp_rise", "rising") }}
{{ ramp(-1, "trip_fall", "ramp_fall", "falling") }}
let vdd = vdd_run
let vcm = vcm_run
let trip_rise_mv = trip_rise * 1000
let trip_fall_mv = trip_fall * 1000
let trip_rise_tran_mv = ramp_rise * 1000
let trip_fall_tran_mv = ramp_fall * 1000
let hyst_mv = trip_rise_mv - trip_fall_mv
let vos_mv = (trip_rise_mv + trip_fall_mv) / 2
let vos_tran_mv = (trip_rise_tran_mv + trip_fall_tran_mv) / 2
print vdd vcm
print trip_rise_mv trip_fall_mv trip_rise_tran_mv trip_fall_tran_mv
print hyst_mv
if abs(vos_mv) < {{ "%g" | format(trips.RESOLUTION * 1e3) }}
  echo "Error: the offset is zero within the search's resolution of {{ "%g" | format(trips.RESOLUTION * 1e6) }} uV: not a measurement"
else
  let vos_agreement_pct = 100 * abs(vos_tran_mv - vos_mv) / abs(vos_mv)
  let vos_within_limit = abs(vos_mv) <= {{ spec.stimulus.offset_limit_mv }}
  print vos_mv vos_tran_mv vos_agreement_pct vos_within_limit
end
.endc
.end
