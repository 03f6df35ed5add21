* comparator: stand-in bench of the report tests, which never reaches ngspice
.param vdd=1.2 vcm=0.6
vsup vdd 0 {vdd}
xdut vdd 0 inp inn ibias out comparator
.control
op
print vdd vcm
.endc
.end
