* {{ block }}: propagation delay for a differential step of twice the overdrive
{#
  The differential input vd = INP - INN steps from -overdrive to +overdrive and back, about the
  common mode vcm (INP = vcm + vd/2, INN = vcm - vd/2), with the load on OUT. The circuit settles
  for SETTLE_NS before the first step and HOLD_NS after each one (the delay is a few ns; the
  hysteresis current and the bias nets settle within some tens of ns after OUT switches: a hold of
  200 ns gives the same delays to 0.1 ps). Each delay runs from the input crossing (INP = INN) to OUT
  at vdd/2, both interpolated. The time step is bounded to 100 ps: a bound of 10 ps moves the delays
  by under 0.5 %. (Beware: a bound of 20 ps with edges of 50 ps made ngspice stop with "timestep too
  small" at the end of the run, so try any change of these times at every corner.)
#}
{% set OVERDRIVE = spec.stimulus.overdrive_mv / 1000 %}
{% set SETTLE_NS = 30 %}
{% set HOLD_NS = 60 %}
{% set EDGE_NS = 0.02 %}
{% set T_RISE = SETTLE_NS %}
{% set T_FALL = SETTLE_NS + EDGE_NS + HOLD_NS %}
{% set T_STOP = T_FALL + EDGE_NS + HOLD_NS %}
{% macro wave(sign) %}pwl(0 {{ -sign * OVERDRIVE / 2 }} {{ "%g" | format(T_RISE) }}n {{ -sign * OVERDRIVE / 2 }} {{ "%g" | format(T_RISE + EDGE_NS) }}n {{ sign * OVERDRIVE / 2 }} {{ "%g" | format(T_FALL) }}n {{ sign * OVERDRIVE / 2 }} {{ "%g" | format(T_FALL + EDGE_NS) }}n {{ -sign * OVERDRIVE / 2 }}){% endmacro %}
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
tran 10p {{ "%g" | format(T_STOP) }}n 0 100p
let vhalf = v(vdd)[0] / 2
let vd = v(inp) - v(inn)
if v(out)[0] > vhalf
  echo "Error: OUT is not low before the rising step"
end
meas tran t_in_rise when vd=0 rise=1
meas tran t_out_rise when v(out)=$&vhalf rise=1
meas tran t_in_fall when vd=0 fall=1
meas tran t_out_fall when v(out)=$&vhalf fall=1
let tpd_rise_ns = (t_out_rise - t_in_rise) * 1e9
let tpd_fall_ns = (t_out_fall - t_in_fall) * 1e9
let vdd = v(vdd)[0]
let vcm = v(ncm)[0]
print vdd vcm
print tpd_rise_ns tpd_fall_ns
.endc
.end
