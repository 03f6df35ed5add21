{% import "benches/hyst.sp.j2" as trips with context %}
* {{ block }}: input offset of one mismatch sample, from the trip search and from slow ramps
{# Both methods look for the static trip points, where the state that OUT holds ceases to exist, and
   both land outside them: a test that holds the input finds the value at which the flip takes its
   hold, and a ramp crosses later than the trip by a lag that grows with its rate. In the sign-off
   of commit 4e13e49 (40 samples at ss, 1.08 V, vcm 0.54 V, extracted) the ramps of 1 mV/us lagged
   by 48 to 65 uV (rising) and 22 to 29 uV (falling), so vos_tran_mv lay 11.9 to 20.8 uV above
   vos_mv. Here the search of hyst.sp.j2 stops at 31 uV, a fine search with a slow last approach
   and a hold of 1 us finds each trip again, and the ramps run at 1 uV/us. In the sign-off that
   doc/comparator/offset.md names (section After) the two offsets of the same 40 samples differed by
   -0.66 to +0.02 uV; that page gives the runs that chose these values and what is left. #}
{# the search's bisection stops at STEP / 2 ** SEARCH_HALVINGS #}
{% set SEARCH_HALVINGS = 5 %}
{# the fine search: a window of FINE_SPAN each side of the search's trip, widened by 2 FINE_SPAN at
   most FINE_WIDEN times, then halved FINE_HALVINGS times, to FINE_CELL #}
{% set FINE_SPAN = 24e-6 %}
{% set FINE_WIDEN = 4 %}
{% set FINE_HALVINGS = 7 %}
{% set FINE_CELL = 2 * FINE_SPAN / 2 ** FINE_HALVINGS %}
{# each test of the fine search: the search's edge and approach, which stop SLOW short, then SLOW
   in SLOW_NS, then a hold of FINE_HOLD_NS at the value #}
{% set SLOW = 40e-6 %}
{% set SLOW_NS = 800 %}
{# the approach of the fine tests and the ramps, slower than the search's: near its trip the decision
   path behind the load nodes lags the input by a few ns, and on the extracted layout at tt, vcm 0.6 V
   (sample 21) an approach of 1 mV in 100 ns with 20 uV to go flipped OUT before the ramp began, at an
   input that a slower approach does not flip (doc/comparator/offset.md, section Approach) #}
{% set APPROACH_NS = 400 %}
{% set FINE_HOLD_NS = 1000 %}
{% set FINE_TMAX_NS = 10 %}
{% set FINE_NS = trips.PREP_NS + trips.EDGE_NS + trips.SETTLE_NS + APPROACH_NS + SLOW_NS + FINE_HOLD_NS %}
{# ramp rate, V/s #}
{% set RATE = 1e-6 / 1e-6 %}
{# each ramp runs from RAMP_BEFORE short of the trip found by the fine search to RAMP_AFTER past
   it, in V; the search's edge and approach stop SLOW short of the trip, and the input goes on from
   there to the ramp's start at the rate of the fine search's last approach #}
{% set RAMP_BEFORE = 4e-6 %}
{% set RAMP_AFTER = 4e-6 %}
{% set RAMP_LEAD_NS = SLOW_NS * (SLOW - RAMP_BEFORE) / SLOW %}
{% set RAMP_TMAX_NS = 5 %}
{% set RAMP_NS = (RAMP_BEFORE + RAMP_AFTER) / RATE * 1e9 %}
{% set RAMP_START_NS = trips.PREP_NS + trips.EDGE_NS + trips.SETTLE_NS + APPROACH_NS + RAMP_LEAD_NS %}
{% set RAMP_END_NS = RAMP_START_NS + RAMP_NS %}
{#- both input sources from seven points of side s, in u = s * vd: (time in ns, expression) #}
{% macro path(s, points) %}
{% for time, value in points %}
let pwf[{{ 2 * loop.index0 }}] = {{ "%g" | format(time) }}n
let pwf[{{ 2 * loop.index0 + 1 }}] = {{ s }} * ({{ value }}) / 2
{% endfor %}
alter vp pwl = pwf
{% for k in range(1, 14, 2) %}
let pwf[{{ k }}] = -pwf[{{ k }}]
{% endfor %}
alter vn pwl = pwf
{%- endmacro %}
{#- the prepared state, an edge to VALUE less the search's approach, its pause and approach to
    VALUE less NEAR, LAST_NS to VALUE less NEAR2, then END_NS to VALUE plus FAR (u of side s) #}
{% macro walk(s, value, near, last_ns, near2, end_ns, far) %}
{% set t = trips.PREP_NS + trips.EDGE_NS + trips.SETTLE_NS + APPROACH_NS %}
{{ path(s, [(0, "prep"), (trips.PREP_NS, "prep"),
            (trips.PREP_NS + trips.EDGE_NS, value ~ " - " ~ (near + trips.APPROACH)),
            (trips.PREP_NS + trips.EDGE_NS + trips.SETTLE_NS, value ~ " - " ~ (near + trips.APPROACH)),
            (t, value ~ " - " ~ near), (t + last_ns, value ~ " - " ~ near2),
            (t + last_ns + end_ns, value ~ " + " ~ far)]) }}
{%- endmacro %}
{#- one test of the fine search of side s at u = VALUE; sets flipped #}
{% macro fine_test(s, value) %}
{{ walk(s, value, SLOW, SLOW_NS, 0, FINE_HOLD_NS, 0) }}
tran 0.1n {{ "%g" | format(FINE_NS) }}n 0 {{ FINE_TMAX_NS }}n
{{ trips.judge(s) }}
{%- endmacro %}
{#- the fine search of side s around the trip TRIP (V of vd), which it replaces #}
{% macro fine(s, trip, name) %}
* fine {{ name }} trip: a window of {{ "%g" | format(FINE_SPAN * 1e6) }} uV each side, checked, then halved {{ FINE_HALVINGS }} times
{{ trips.prepare(s) }}
let lo = {{ s }} * {{ trip }} - {{ FINE_SPAN }}
let hi = {{ s }} * {{ trip }} + {{ FINE_SPAN }}
{{ trips.halve(s, fine_test, 2 * FINE_SPAN, FINE_WIDEN, FINE_HALVINGS,
               "no flip in the fine search " ~ FINE_WIDEN ~ " windows past the " ~ name ~ " trip",
               "a flip in the fine search " ~ FINE_WIDEN ~ " windows short of the " ~ name ~ " trip") }}
let {{ trip }} = {{ s }} * (lo + hi) / 2
{%- endmacro %}
{#- the slow ramp of side s through the trip TRIP (V of vd); the input at which OUT crosses vdd/2 goes to RESULT #}
{% macro ramp(s, trip, result, name) %}
* slow ramp through the {{ name }} trip
{{ trips.prepare(s) }}
{{ walk(s, s ~ " * " ~ trip, SLOW, RAMP_LEAD_NS, RAMP_BEFORE, RAMP_NS, RAMP_AFTER) }}
tran 0.1n {{ "%g" | format(RAMP_END_NS) }}n 0 {{ RAMP_TMAX_NS }}n
let vd = v(inp) - v(inn)
{# OUT that has not crossed by the end of the ramp fails the measure, which voids the run #}
meas tran {{ result }}_at when v(out)=$&vhalf {{ "rise" if s > 0 else "fall" }}=1
meas tran {{ result }}_v find vd when v(out)=$&vhalf {{ "rise" if s > 0 else "fall" }}=1
if {{ result }}_at < {{ "%g" | format(RAMP_START_NS * 1e-9) }}
  echo "Error: OUT crossed before the slow ramp through the {{ name }} trip began"
  let failed = 1
end
let {{ result }} = {{ result }}_v
destroy all
{%- endmacro %}
{{ trips.circuit() }}
.control
{# each transient starts from an operating point that plain Newton iterations did not reach in the
   runs of doc/comparator/offset.md before gmin stepping took over, so they are skipped: the same
   figures on sample 6 at tt, in 9.2 s instead of 10.5 s #}
option noopiter
{{ trips.setup() }}
let pwf = vector(14)
let ramp_rise = 0
let ramp_fall = 0
let search_rise = 0
let search_fall = 0
{{ trips.search(SEARCH_HALVINGS) }}
let search_rise = trip_rise
let search_fall = trip_fall
{{ fine(1, "trip_rise", "rising") }}
{{ fine(-1, "trip_fall", "falling") }}
{{ ramp(1, "trip_rise", "ramp_rise", "rising") }}
{{ ramp(-1, "trip_fall", "ramp_fall", "falling") }}
let vdd = vdd_run
let vcm = vcm_run
let trip_rise_search_mv = search_rise * 1000
let trip_fall_search_mv = search_fall * 1000
let trip_rise_mv = trip_rise * 1000
let trip_fall_mv = trip_fall * 1000
let trip_rise_tran_mv = ramp_rise * 1000
let trip_fall_tran_mv = ramp_fall * 1000
let hyst_mv = trip_rise_mv - trip_fall_mv
let vos_mv = (trip_rise_mv + trip_fall_mv) / 2
let vos_tran_mv = (trip_rise_tran_mv + trip_fall_tran_mv) / 2
if abs(vos_mv) < {{ "%g" | format(FINE_CELL * 1e3) }}
  echo "Error: the offset is zero within the fine search's step of {{ "%g" | format(FINE_CELL * 1e6) }} uV: not a measurement"
  let failed = 1
end
if failed < 0.5
  let vos_agreement_pct = 100 * abs(vos_tran_mv - vos_mv) / abs(vos_mv)
  let vos_within_limit = abs(vos_mv) <= {{ spec.stimulus.offset_limit_mv }}
  print vdd vcm
  print trip_rise_search_mv trip_fall_search_mv
  print trip_rise_mv trip_fall_mv trip_rise_tran_mv trip_fall_tran_mv
  print hyst_mv
  print vos_mv vos_tran_mv vos_agreement_pct vos_within_limit
end
.endc
.end
