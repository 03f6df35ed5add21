* {{ block }}: propagation delay for a differential step of twice the overdrive, and from a large input
{% set OVERDRIVE = spec.stimulus.overdrive_mv / 1000 %}
{# the large steps start from this differential input, V #}
{% set LARGE = 0.1 %}
{# the bias nets and the hysteresis current settle after OUT switches. On the extracted layout of
   commit 0787e34 at ss_hot (ss, 1.2 V, 85 C, res and cap high), vcm 0.6 V, a hold of 200 ns moved
   the delays by 0.01 ps at most. #}
{% set SETTLE_NS = 30 %}
{% set HOLD_NS = 60 %}
{% set EDGE_NS = 0.02 %}
{% set T_RISE = SETTLE_NS %}
{% set T_FALL = SETTLE_NS + EDGE_NS + HOLD_NS %}
{# OUT takes longer to settle after a large input. On the schematic of commit beaa689 at ss_hot, vcm 1.15 V,
   a settle of 40 ns read the large rising delay 35 ps longer than one of 200 ns, and 80 ns came within 4 ps
   at vcm 0.05, 0.6 and 1.15 V. #}
{% set LARGE_SETTLE_NS = 80 %}
{% set T_DEEP_LOW = T_FALL + EDGE_NS + HOLD_NS %}
{% set T_RISE_LARGE = T_DEEP_LOW + EDGE_NS + LARGE_SETTLE_NS %}
{% set T_DEEP_HIGH = T_RISE_LARGE + EDGE_NS + HOLD_NS %}
{% set T_FALL_LARGE = T_DEEP_HIGH + EDGE_NS + LARGE_SETTLE_NS %}
{% set T_STOP = T_FALL_LARGE + EDGE_NS + HOLD_NS %}
{% set LOW, HIGH = -OVERDRIVE / 2, OVERDRIVE / 2 %}
{% set POINTS = [(T_RISE, LOW), (T_RISE + EDGE_NS, HIGH), (T_FALL, HIGH), (T_FALL + EDGE_NS, LOW),
                 (T_DEEP_LOW, LOW), (T_DEEP_LOW + EDGE_NS, -LARGE / 2), (T_RISE_LARGE, -LARGE / 2),
                 (T_RISE_LARGE + EDGE_NS, HIGH), (T_DEEP_HIGH, HIGH), (T_DEEP_HIGH + EDGE_NS, LARGE / 2),
                 (T_FALL_LARGE, LARGE / 2), (T_FALL_LARGE + EDGE_NS, LOW)] %}
{% macro wave(sign) %}pwl(0 {{ sign * LOW }}{% for time, level in POINTS %} {{ "%g" | format(time) }}n {{ sign * level }}{% endfor %}){% endmacro %}
vsup vdd 0 {vdd}
* the reference current, from the supply
ibias vdd ibias {{ spec.bias.nominal_ua }}u
xdut vdd 0 inp inn ibias out {{ block }}
cload out 0 {{ spec.load.capacitance_ff }}f
* the common mode, also read back by the control block
vcmref ncm 0 {vcm}
* half the differential step above the common mode and half below
vp inp ncm {{ wave(1) }}
vn inn ncm {{ wave(-1) }}
.control
{# a bound of 10 ps moved the delays by 0.12 % at most (extracted layout of commit 0787e34, ss_hot,
   vcm 0.6 V) #}
tran 10p {{ "%g" | format(T_STOP) }}n 0 100p
let vdd_run = v(vdd)[0]
let vhalf = vdd_run / 2
let vd = v(inp) - v(inn)
let valid = 1

* settled state ahead of each step
meas tran out_before_rise find v(out) at={{ "%g" | format(T_RISE) }}n
meas tran out_before_fall find v(out) at={{ "%g" | format(T_FALL) }}n
meas tran out_before_rise_large find v(out) at={{ "%g" | format(T_RISE_LARGE) }}n
meas tran out_before_fall_large find v(out) at={{ "%g" | format(T_FALL_LARGE) }}n
if v(out)[0] > vhalf
  echo "Error: OUT is not low at the start of the run"
  let valid = 0
end
if out_before_rise > 0.1 * vdd_run
  echo "Error: OUT is not low just before the rising step"
  let valid = 0
end
if out_before_fall < 0.9 * vdd_run
  echo "Error: OUT is not high just before the falling step"
  let valid = 0
end
if out_before_rise_large > 0.1 * vdd_run
  echo "Error: OUT is not low just before the large rising step"
  let valid = 0
end
if out_before_fall_large < 0.9 * vdd_run
  echo "Error: OUT is not high just before the large falling step"
  let valid = 0
end

* delays
* OUT is searched from the start of the run, so an early switch or a glitch gives a delay that is
* not positive instead of being skipped
meas tran t_in_rise when vd=0 rise=1
meas tran t_out_rise when v(out)=$&vhalf rise=1
meas tran t_in_fall when vd=0 fall=1
meas tran t_out_fall when v(out)=$&vhalf fall=1
let tpd_rise_ns = (t_out_rise - t_in_rise) * 1e9
let tpd_fall_ns = (t_out_fall - t_in_fall) * 1e9
if tpd_rise_ns <= 0
  echo "Error: the rising delay is not positive"
  let valid = 0
end
if tpd_fall_ns <= 0
  echo "Error: the falling delay is not positive"
  let valid = 0
end

* delays of the large steps
meas tran t_in_rise_large when vd=0 rise=2
meas tran t_out_rise_large when v(out)=$&vhalf rise=2
meas tran t_in_fall_large when vd=0 fall=2
meas tran t_out_fall_large when v(out)=$&vhalf fall=2
let tpd_rise_large_ns = (t_out_rise_large - t_in_rise_large) * 1e9
let tpd_fall_large_ns = (t_out_fall_large - t_in_fall_large) * 1e9
if tpd_rise_large_ns <= 0
  echo "Error: the large rising delay is not positive"
  let valid = 0
end
if tpd_fall_large_ns <= 0
  echo "Error: the large falling delay is not positive"
  let valid = 0
end

let vdd = vdd_run
let vcm = v(ncm)[0]
print vdd vcm
if valid
  print tpd_rise_ns tpd_fall_ns tpd_rise_large_ns tpd_fall_large_ns
end
.endc
.end
