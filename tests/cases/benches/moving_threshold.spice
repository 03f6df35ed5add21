* Behavioural comparator for the delay bench tests: the cell of behavioural.spice, with two faults
* that a test can set. A pulse moves the threshold by fx_shift from fx_shift_on to fx_shift_off, as a
* bias net that has not settled would, so OUT can switch early or glitch with the input held. The
* output swings from fx_low to fx_high of the supply.
*   fx_vos, fx_hyst, fx_width, fx_trise, fx_tfall, fx_ihigh, fx_ilow   as in behavioural.spice
*   fx_shift      step of the threshold, V (positive moves it up, towards OUT low)
*   fx_shift_on   start of the step, s
*   fx_shift_off  end of the step, s
*   fx_low        OUT low, a fraction of the supply
*   fx_high       OUT high, a fraction of the supply
.param fx_vos=3m fx_hyst=5m fx_width=1u fx_trise=1n fx_tfall=1n fx_ihigh=40u fx_ilow=20u
.param fx_shift=0 fx_shift_on=1 fx_shift_off=2 fx_low=0 fx_high=1

.subckt comparator VDD VSS INP INN IBIAS OUT
vib IBIAS VSS 0.5
* edges of 10 ps, far shorter than the delays
vshift shift VSS pwl(0 0 {fx_shift_on} 0 {fx_shift_on + 1e-11} {fx_shift} {fx_shift_off} {fx_shift} {fx_shift_off + 1e-11} 0)
bdrive drive VSS v = 0.5 * (1 + tanh((v(INP, INN) - fx_vos - v(shift, VSS) - fx_hyst * (0.5 - v(state, VSS))) / fx_width))
bstate VSS state i = 1p * v(drive, state) * ln(2) / (v(drive, state) > 0 ? fx_trise : fx_tfall)
cstate state VSS 1p
bout OUT VSS v = v(VDD, VSS) * (fx_low + (fx_high - fx_low) * v(state, VSS))
bsupply VDD VSS i = fx_ilow + (fx_ihigh - fx_ilow) * v(state, VSS)
.ends comparator
