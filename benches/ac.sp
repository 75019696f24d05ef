* ac: gain, centre, bandwidth and S11 at the trimmed codes

.include lna_fixture.spice

* SOURCE
* One floating 50 ohm differential port, gain referred to its EMF
vs sp sn dc 0 ac 1
rs_p rf_p sp 25
rs_n sn rf_n 25

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
ac lin 701 4.9e9 5.6e9
let h = v(tank_p,tank_n)
let zin = v(rf_p,rf_n)/(-i(vs))
wrdata ac.txt h zin
.endc
