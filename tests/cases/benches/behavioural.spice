* Behavioural comparator for the bench tests: the ports of the cell, B sources and one capacitor,
* no device models. Its figures are set by global parameters, which a test may set again later in
* the deck (the last .param wins):
*   fx_vos    offset, V: the trip points are fx_vos + fx_hyst/2 (rising) and fx_vos - fx_hyst/2
*             (falling) of INP - INN, less a few uV of rounding from the drive's width
*   fx_hyst   hysteresis, V
*   fx_width  width of the drive's step, V
*   fx_trise  delay of OUT rising, from the input crossing the threshold to OUT at VDD/2, s
*   fx_tfall  delay of OUT falling, s
*   fx_ihigh  supply current with OUT high, A, besides the reference current
*   fx_ilow   supply current with OUT low, A
*   fx_gp     supply current added per volt of INP, A/V
*   fx_gn     supply current added per volt of INN, A/V
.param fx_vos=3m fx_hyst=5m fx_width=1u fx_trise=1n fx_tfall=1n fx_ihigh=40u fx_ilow=20u fx_gp=0 fx_gn=0

.subckt comparator VDD VSS INP INN IBIAS OUT
* IBIAS sinks the reference current into a fixed voltage, as a diode-connected device would
vib IBIAS VSS 0.5
* drive: a steep step of the input against a threshold that the state moves by the hysteresis
* (state 0: threshold fx_vos + fx_hyst/2; state 1: fx_vos - fx_hyst/2)
bdrive drive VSS v = 0.5 * (1 + tanh((v(INP, INN) - fx_vos - fx_hyst * (0.5 - v(state, VSS))) / fx_width))
* state: relaxes to the drive with the time constant delay / ln 2, so it crosses one half one delay
* after the drive steps
bstate VSS state i = 1p * v(drive, state) * ln(2) / (v(drive, state) > 0 ? fx_trise : fx_tfall)
cstate state VSS 1p
bout OUT VSS v = v(VDD, VSS) * v(state, VSS)
bsupply VDD VSS i = fx_ilow + (fx_ihigh - fx_ilow) * v(state, VSS) + fx_gp * v(INP, VSS) + fx_gn * v(INN, VSS)
.ends comparator
