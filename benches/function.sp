* function: whole LNA from power-up with a -60 dBm tone at 5.25 GHz

.include lna_fixture.spice

* SOURCE
* -60 dBm available from 50 ohm is 0.6325 mV peak EMF
vs sp sn dc 0 sin(0 0.6325m 5.25e9 0 0 0)
rs_p rf_p sp 25
rs_n sn rf_n 25

.option method=trap

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(tank_p) v(tank_n) v(xdut.xcore.xvarbank.g2p) v(xdut.xcore.xvarbank.g2n) v(xdut.xcore.vb_var)
tran 2p 80n 0 2p uic
let tank = v(tank_p,tank_n)
wrdata function.txt tank
let gate_error = v(xdut.xcore.xvarbank.g2p) - v(xdut.xcore.vb_var)
meas tran gate_error_at_70n find gate_error at=70n
let gate_bias_error_mv = gate_error_at_70n*1e3
print gate_bias_error_mv
.endc
