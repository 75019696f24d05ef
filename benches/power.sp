* power: supply power at the trimmed codes once the bias has settled after power-up

.include lna_fixture.spice

* SOURCE AT REST
vs sp sn dc 0
rs_p rf_p sp 25
rs_n sn rf_n 25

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

* power-up
save v(vdd) i(vdd) v(xdut.xcore.vb_in) v(xdut.xcore.vb_cas) v(xdut.xcore.vb_tail) v(xdut.xcore.vb_var) v(xdut.xcore.vb_buf) v(xdut.xcore.xvarbank.g00p) v(xdut.xcore.xvarbank.g10p) v(xdut.xcore.xvarbank.g20p) v(xdut.xcore.xvarbank.gf0p)
tran 2p 120n 0 2p uic
let supply_v = v(vdd)
let supply_i = i(vdd)
wrdata power.txt supply_v supply_i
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
