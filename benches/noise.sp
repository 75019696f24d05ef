* noise: noise figure at the measured centre, with the share of each block

.include lna_fixture.spice

* SOURCE
* Source resistors held at 290 K, so the noise figure keeps its standard definition at every corner.
* ngspice 45 reads a resistor's temp as an offset from 27 C for its noise, so -10.15 gives 290 K at any .temp.
vs sp sn dc 0 ac 1
rs_p rf_p sp 25 temp=-10.15
rs_n sn rf_n 25 temp=-10.15

* TANK PROBE
iprobe tank_n tank_p dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* output noise and the source's own, then the gain on the same frequencies
* This is the first noise analysis, so its densities are in plot noise1.
noise v(tank_p,tank_n) vs lin 141 4.9e9 5.6e9 1
setplot noise1
wrdata noise.txt onoise_spectrum onoise_rs_p onoise_rs_n
ac lin 141 4.9e9 5.6e9
let h = v(tank_p,tank_n)
wrdata noise_gain.txt h

* tank impedance with the source at rest
alter @vs[acmag] = 0
alter @iprobe[acmag] = 1
ac lin 141 4.9e9 5.6e9
let z = v(tank_p,tank_n)
wrdata tank.txt z

* share of each device at 5.25 GHz, the densities of a single point
noise v(tank_p,tank_n) vs lin 1 5.25e9 5.25e9 1
print all > noise_parts.txt
.endc
