* ac: gain, centre, bandwidth and S11 at the trimmed codes

.include lna_fixture.spice

* SOURCE
* One floating 50 ohm differential port, gain referred to its EMF
vs sp sn dc 0 ac 1
rs_p rf_p sp 25
rs_n sn rf_n 25

* TANK PROBE
* 1 A into tank_p out of tank_n, switched on for the admittance sweep alone
iprobe tank_n tank_p dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* gain and input impedance
ac lin 701 4.9e9 5.6e9
let h = v(tank_p,tank_n)
let zin = v(rf_p,rf_n)/(-i(vs))
wrdata ac.txt h zin

* tank impedance with the source at rest
alter @vs[acmag] = 0
alter @iprobe[acmag] = 1
ac lin 701 4.9e9 5.6e9
let z = v(tank_p,tank_n)
wrdata tank.txt z
.endc
