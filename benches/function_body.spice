* function testbench body, shared by the -60 and -45 dBm tones
.include lna_fixture.spice

* SOURCE
vs sp sn dc 0 ac 1 sin(0 {tone_emf} 5.25e9 0 0 0)
rs_p rf_p sp 25
rs_n sn rf_n 25

* TANK PROBE
iprobe tank_n tank_p dc 0 ac 0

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

* AC gain at the same codes
ac lin 701 4.9e9 5.6e9
let h = v(tank_p,tank_n)
wrdata function_ac.txt h

* tank impedance with the source at rest
alter @vs[acmag] = 0
alter @iprobe[acmag] = 1
ac lin 701 4.9e9 5.6e9
let z = v(tank_p,tank_n)
wrdata tank.txt z

* power-up with the tone
save v(tank_p) v(tank_n) v(xdut.xcore.vb_in) v(xdut.xcore.vb_cas) v(xdut.xcore.vb_tail) v(xdut.xcore.vb_var) v(xdut.xcore.vb_buf) v(xdut.xcore.xvarbank.g00p) v(xdut.xcore.xvarbank.g10p) v(xdut.xcore.xvarbank.g20p) v(xdut.xcore.xvarbank.gf0p)
tran 2p 110n 0 2p uic
let tank = v(tank_p,tank_n)
wrdata function.txt tank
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
