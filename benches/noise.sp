* noise: noise figure at the trimmed centre, with the share of each block

.include lna_fixture.spice

* SOURCE
* Source resistors held at 290 K, so the noise figure keeps its standard definition at every corner.
* ngspice 45 reads a resistor's temp as an offset from 27 C for its noise, so -10.15 gives 290 K at any .temp.
vs sp sn dc 0 ac 1
rs_p rf_p sp 25 temp=-10.15
rs_n sn rf_n 25 temp=-10.15

.control
noise v(tank_p,tank_n) vs lin 1 5.25e9 5.25e9 1
print all > noise_parts.txt
let nf_db = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
print nf_db
.endc
