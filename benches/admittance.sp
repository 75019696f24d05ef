* admittance: least differential real admittance of the tank from 4 to 7 GHz

.include lna_fixture.spice

* SOURCE AT REST
vs sp sn dc 0
rs_p rf_p sp 25
rs_n sn rf_n 25

* TANK PROBE
* 1 A into tank_p out of tank_n, with buffer and mixer load in place
iprobe tank_n tank_p dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
ac lin 601 4e9 7e9
let z = v(tank_p,tank_n)
wrdata admittance.txt z
.endc
