* kick: decay of the tank ringing after one 5.25 GHz cycle of differential current

.include lna_fixture.spice

* SOURCE AT REST
vs sp sn dc 0
rs_p rf_p sp 25
rs_n sn rf_n 25

* KICK
* One sine cycle of 1.25 mA peak at 100 ns, once the bias has settled. A rectangle of the same length
* has a spectral null near 5 GHz and hardly rings the tank. This one rings it to about 250 mV
* differential, the swing of a -45 dBm input. vmark marks the cycle for the measurement.
.param kick_start = 100n
.param kick_cycle = {1/5.25e9}
.param kick_step = {kick_cycle/16}
.param kick_peak = 1.25m
ikick tank_n tank_p dc 0 ac 1 pwl(0 0 {kick_start} 0
+ {kick_start + 1*kick_step} {0.3826834*kick_peak} {kick_start + 2*kick_step} {0.7071068*kick_peak}
+ {kick_start + 3*kick_step} {0.9238795*kick_peak} {kick_start + 4*kick_step} {kick_peak}
+ {kick_start + 5*kick_step} {0.9238795*kick_peak} {kick_start + 6*kick_step} {0.7071068*kick_peak}
+ {kick_start + 7*kick_step} {0.3826834*kick_peak} {kick_start + 8*kick_step} 0
+ {kick_start + 9*kick_step} {-0.3826834*kick_peak} {kick_start + 10*kick_step} {-0.7071068*kick_peak}
+ {kick_start + 11*kick_step} {-0.9238795*kick_peak} {kick_start + 12*kick_step} {-kick_peak}
+ {kick_start + 13*kick_step} {-0.9238795*kick_peak} {kick_start + 14*kick_step} {-0.7071068*kick_peak}
+ {kick_start + 15*kick_step} {-0.3826834*kick_peak} {kick_start + 16*kick_step} 0)
vmark mark 0 dc 0 pwl(0 0 {kick_start} 0 {kick_start + 1p} 1 {kick_start + kick_cycle - 1p} 1
+ {kick_start + kick_cycle} 0)
rmark mark 0 1k

.option method=trap

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* settled bias
op
let vb_in = v(xdut.xcore.vb_in)
let vb_cas = v(xdut.xcore.vb_cas)
let vb_tail = v(xdut.xcore.vb_tail)
let vb_var = v(xdut.xcore.vb_var)
let vb_buf = v(xdut.xcore.vb_buf)
* g0p, g1p, g2p and gfp are the first unit of bits 0, 1 and 2 and of the fine group; every unit has the same gate network
let g0p = v(xdut.xcore.xvarbank.g00p)
let g1p = v(xdut.xcore.xvarbank.g10p)
let g2p = v(xdut.xcore.xvarbank.g20p)
let gfp = v(xdut.xcore.xvarbank.gf0p)
print vb_in vb_cas vb_tail vb_var vb_buf g0p g1p g2p gfp > bias_op.txt

* tank impedance, the kick source carrying 1 A
ac lin 701 4.9e9 5.6e9
let z = v(tank_p,tank_n)
wrdata tank.txt z

* power-up and kick
save v(tank_p) v(tank_n) v(mark) v(xdut.xcore.vb_in) v(xdut.xcore.vb_cas) v(xdut.xcore.vb_tail) v(xdut.xcore.vb_var) v(xdut.xcore.vb_buf) v(xdut.xcore.xvarbank.g00p) v(xdut.xcore.xvarbank.g10p) v(xdut.xcore.xvarbank.g20p) v(xdut.xcore.xvarbank.gf0p)
tran 2p 131n 0 2p uic
let tank = v(tank_p,tank_n)
let kick = v(mark)
wrdata kick.txt tank kick
let vb_in = v(xdut.xcore.vb_in)
let vb_cas = v(xdut.xcore.vb_cas)
let vb_tail = v(xdut.xcore.vb_tail)
let vb_var = v(xdut.xcore.vb_var)
let vb_buf = v(xdut.xcore.vb_buf)
let g0p = v(xdut.xcore.xvarbank.g00p)
let g1p = v(xdut.xcore.xvarbank.g10p)
let g2p = v(xdut.xcore.xvarbank.g20p)
let gfp = v(xdut.xcore.xvarbank.gf0p)
wrdata bias.txt vb_in vb_cas vb_tail vb_var vb_buf g0p g1p g2p gfp
.endc
