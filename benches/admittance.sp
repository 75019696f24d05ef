* admittance: least differential real admittance of the tank from 4 to 7 GHz

.include lna_fixture.spice

* SOURCE
* Input port at rest, AC current into the tank with buffer and mixer load in place
vs sp sn dc 0
rs_p rf_p sp 25
rs_n sn rf_n 25
ikick tank_n tank_p dc 0 ac 1

.control
ac lin 601 4e9 7e9
let conductance = real(1/v(tank_p,tank_n))
meas ac g_least min conductance
let g_min_us = g_least*1e6
print g_min_us
.endc
