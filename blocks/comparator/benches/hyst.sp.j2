* {{ block }}: hysteresis, the rising and falling trip points of the differential input
{# offset.sp.j2 imports these macros, runs the same search on each mismatch sample but stops its
   bisection sooner, and finds each trip again with a fine search of its own #}
{# the cell is bistable between its trips, and neither the DC sweep nor the operating point of
   ngspice keeps its state (.nodeset does not force it), so the trips are searched in transients #}
{# inputs in V of INP - INN #}
{% set SWEEP = 0.150 %}
{% set STEP = 0.001 %}
{# also the coarse ramp's time step bound, so that the input moves at most one STEP a time step #}
{% set COARSE_NS = 100 %}
{% set RESOLUTION = 1e-6 %}
{# the flip slows down near a trip point, so the bisection finds the input at which it takes
   HOLD_NS, a little outside the static trip. On the extracted layout of commit 0787e34 at tt (1.2 V,
   27 C), vcm 0.6 V, a hold of 1 us moved the rising trip in by 7.8 uV and the falling one by less
   than the resolution. #}
{% set HOLD_NS = 200 %}
{% set PREP_NS = 5 %}
{% set EDGE_NS = 20 %}
{% set SETTLE_NS = 30 %}
{# a fast edge straight to the test value can overshoot inside the cell and latch it short of its
   trip point, so the edge stops APPROACH short and the rest of the way is slow #}
{% set APPROACH = 0.001 %}
{% set APPROACH_NS = 100 %}
{% set WIDEN = 10 %}
{% set OVERDRIVE = spec.stimulus.overdrive_mv / 1000 %}
{% set RAMP_NS = 2 * SWEEP / STEP * COARSE_NS %}
{% set halvings = namespace(n=0) %}
{% for n in range(64) if STEP / 2 ** n > RESOLUTION %}
{% set halvings.n = n + 1 %}
{% endfor %}
{% set BISECTIONS = halvings.n %}
{% macro circuit() %}
vsup vdd 0 {vdd}
* the reference current, from the supply so that it counts in the supply current
ibias vdd ibias {{ spec.bias.nominal_ua }}u
xdut vdd 0 inp inn ibias out {{ block }}
cload out 0 {{ spec.load.capacitance_ff }}f
* the common mode, also read back by the control block
vcmref ncm 0 {vcm}
* half the differential input above the common mode and half below; the control block sets both
vp inp ncm pwl(0 {{ -SWEEP / 2 }} 1n {{ -SWEEP / 2 }})
vn inn ncm pwl(0 {{ SWEEP / 2 }} 1n {{ SWEEP / 2 }})
{%- endmacro %}
{#- vectors made in the const plot outlive every simulation's plot #}
{% macro setup() %}
* vectors of the const plot, which outlive each simulation's plot
let vdd_run = 0
let vcm_run = 0
let vhalf = 0
* set by every Error line: the run's figures are then not printed
let failed = 0
let pw = vector(12)
let flipped = 0
let tries = 0
let lo = 0
let hi = 0
let mid = 0
let prep = 0
let coarse_rise = 0
let coarse_fall = 0
let trip_rise = 0
let trip_fall = 0
* the conditions of this run
op
let vdd_run = v(vdd)
let vcm_run = v(ncm)
let vhalf = vdd_run / 2
destroy all
{%- endmacro %}
{#- sets both input sources: INP - vcm from the times and half-inputs in pw, INN - vcm mirrored #}
{% macro apply() %}
alter vp pwl = pw
{% for k in range(1, 12, 2) %}
let pw[{{ k }}] = -pw[{{ k }}]
{% endfor %}
alter vn pwl = pw
{%- endmacro %}
{#- the prepared input of side s, in u = s * vd: an overdrive short of the lower coarse trip in u #}
{% macro prepare(s) %}
let prep = {{ s }} * (coarse_rise + coarse_fall) / 2 - abs(coarse_rise - coarse_fall) / 2
let prep = floor(prep / {{ STEP }}) * {{ STEP }} - {{ OVERDRIVE }}
{%- endmacro %}
{#- one bisection step of side s: from the prepared state to u = VALUE; sets flipped #}
{% macro flip_test(s, value) %}
{{ path(s, "prep", value + " - " ~ APPROACH, value, value, HOLD_NS) }}
tran 0.1n {{ "%g" | format(PREP_NS + EDGE_NS + SETTLE_NS + APPROACH_NS + HOLD_NS) }}n 0 5n
{{ judge(s) }}
{%- endmacro %}
{#- after a test of side s: flipped is 1 when OUT ended past vdd/2 on the far side; gt, not >, since in
    a let line ngspice takes > for a redirection to a file #}
{% macro judge(s) %}
let flipped = {{ s }} * (v(out)[length(v(out)) - 1] - vhalf) gt 0
destroy all
{%- endmacro %}
{#- the input path of side s, in u = s * vd: the prepared state PREP, an edge to START, a pause, a
    slow approach to NEAR, then a segment of LAST_NS to END #}
{% macro path(s, prep, start, near, end, last_ns) %}
let pw[0] = 0
let pw[1] = {{ s }} * ({{ prep }}) / 2
let pw[2] = {{ PREP_NS }}n
let pw[3] = pw[1]
let pw[4] = {{ PREP_NS + EDGE_NS }}n
let pw[5] = {{ s }} * ({{ start }}) / 2
let pw[6] = {{ PREP_NS + EDGE_NS + SETTLE_NS }}n
let pw[7] = pw[5]
let pw[8] = {{ PREP_NS + EDGE_NS + SETTLE_NS + APPROACH_NS }}n
let pw[9] = {{ s }} * ({{ near }}) / 2
let pw[10] = {{ "%g" | format(PREP_NS + EDGE_NS + SETTLE_NS + APPROACH_NS + last_ns) }}n
let pw[11] = {{ s }} * ({{ end }}) / 2
{{ apply() }}
{%- endmacro %}
{#- the slow ramp, up and down: the coarse trips #}
{% macro coarse() %}
* coarse: the slow ramp up and down
let pw[0] = 0
let pw[1] = {{ -SWEEP / 2 }}
let pw[2] = {{ COARSE_NS }}n
let pw[3] = {{ -SWEEP / 2 }}
let pw[4] = {{ "%g" | format(COARSE_NS + RAMP_NS) }}n
let pw[5] = {{ SWEEP / 2 }}
let pw[6] = {{ "%g" | format(COARSE_NS + 2 * RAMP_NS) }}n
let pw[7] = {{ -SWEEP / 2 }}
let pw[8] = {{ "%g" | format(2 * COARSE_NS + 2 * RAMP_NS) }}n
let pw[9] = {{ -SWEEP / 2 }}
let pw[10] = {{ "%g" | format(3 * COARSE_NS + 2 * RAMP_NS) }}n
let pw[11] = {{ -SWEEP / 2 }}
{{ apply() }}
tran 1n {{ "%g" | format(2 * COARSE_NS + 2 * RAMP_NS) }}n 0 {{ COARSE_NS }}n
if v(out)[0] > vhalf
  echo "Error: OUT is not low at the bottom of the sweep"
  let failed = 1
end
let vd = v(inp) - v(inn)
meas tran coarse_rise_at when v(out)=$&vhalf rise=1
meas tran coarse_fall_at when v(out)=$&vhalf fall=1
meas tran coarse_rise_v find vd when v(out)=$&vhalf rise=1
meas tran coarse_fall_v find vd when v(out)=$&vhalf fall=1
if coarse_rise_at > {{ "%g" | format((COARSE_NS + RAMP_NS) * 1e-9) }}
  echo "Error: OUT did not rise while the input rose"
  let failed = 1
end
if coarse_fall_at < {{ "%g" | format((COARSE_NS + RAMP_NS) * 1e-9) }}
  echo "Error: OUT did not fall while the input fell"
  let failed = 1
end
let coarse_rise = coarse_rise_v
let coarse_fall = coarse_fall_v
destroy all
{%- endmacro %}
{#- the bisection of side s over [lo, hi] in u, which the caller sets: TEST(s, value) must flip at hi
    and not at lo, the window moving by STEP up to WIDEN times until it does (else the error PAST or
    SHORT), then it is halved HALVINGS times #}
{% macro halve(s, test, step, widen, halvings, past, short) %}
let tries = 0
{{ test(s, "hi") }}
while flipped < 0.5
  let lo = hi
  let hi = hi + {{ step }}
  let tries = tries + 1
  if tries > {{ widen }}
    echo "Error: {{ past }}"
    let failed = 1
    break
  end
{{ test(s, "hi") | indent(2, true) }}
end
let tries = 0
{{ test(s, "lo") }}
while flipped > 0.5
  let hi = lo
  let lo = lo - {{ step }}
  let tries = tries + 1
  if tries > {{ widen }}
    echo "Error: {{ short }}"
    let failed = 1
    break
  end
{{ test(s, "lo") | indent(2, true) }}
end
repeat {{ halvings }}
  let mid = (lo + hi) / 2
{{ test(s, "mid") | indent(2, true) }}
  if flipped > 0.5
    let hi = mid
  else
    let lo = mid
  end
end
{%- endmacro %}
{#- the bisection of one trip point in u = s * vd, from the coarse trip in u; the trip (as vd) goes to RESULT #}
{% macro bisect(s, coarse_u, result, name, halvings=BISECTIONS) %}
* {{ name }} trip: the grid cell of the coarse trip, checked, then halved {{ halvings }} times
{{ prepare(s) }}
let hi = ceil({{ coarse_u }} / {{ STEP }}) * {{ STEP }}
let lo = hi - {{ STEP }}
{{ halve(s, flip_test, STEP, WIDEN, halvings, "no flip " ~ WIDEN ~ " steps past the coarse " ~ name ~ " trip",
         "a flip " ~ WIDEN ~ " steps short of the coarse " ~ name ~ " trip") }}
let {{ result }} = {{ s }} * (lo + hi) / 2
{%- endmacro %}
{#- the whole search: sets trip_rise and trip_fall, in V of vd, to within STEP / 2 ** HALVINGS #}
{% macro search(halvings=BISECTIONS) %}
{{ coarse() }}
{{ bisect(1, "coarse_rise", "trip_rise", "rising", halvings) }}
{{ bisect(-1, "-coarse_fall", "trip_fall", "falling", halvings) }}
{%- endmacro %}
{{ circuit() }}
.control
{{ setup() }}
{{ search() }}
let vdd = vdd_run
let vcm = vcm_run
let trip_rise_coarse_mv = coarse_rise * 1000
let trip_fall_coarse_mv = coarse_fall * 1000
let trip_rise_mv = trip_rise * 1000
let trip_fall_mv = trip_fall * 1000
let hyst_mv = trip_rise_mv - trip_fall_mv
if failed < 0.5
  print vdd vcm
  print trip_rise_coarse_mv trip_fall_coarse_mv
  print trip_rise_mv trip_fall_mv
  print hyst_mv
end
.endc
.end
