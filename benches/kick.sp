* kick: decay of the tank ringing after a 200 ps differential current kick

.include lna_fixture.spice

* SOURCE AT REST
vs sp sn dc 0
rs_p rf_p sp 25
rs_n sn rf_n 25

* KICK
* 100 uA for 200 ps at 40 ns, once the tails have settled; vmark is a copy that marks the pulse
ikick tank_n tank_p dc 0 pulse(0 100u 40n 10p 10p 190p 1)
vmark mark 0 dc 0 pulse(0 1 40n 10p 10p 190p 1)
rmark mark 0 1k

.option method=trap

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(tank_p) v(tank_n) v(mark) v(xdut.xcore.xqenh.r0p) v(xdut.xcore.xvarbank.g2p) v(xdut.xcore.vb_var)
tran 2p 72n 0 2p uic
let tank = v(tank_p,tank_n)
let kick = v(mark)
wrdata kick.txt tank kick

* tail current and varactor gate bias before the kick
meas tran tail_before find v(xdut.xcore.xqenh.r0p) at=39n
meas tran tail_settled avg v(xdut.xcore.xqenh.r0p) from=70n to=72n
let tail_error_pct = 100*(tail_before - tail_settled)/tail_settled
let gate_error = v(xdut.xcore.xvarbank.g2p) - v(xdut.xcore.vb_var)
meas tran gate_error_at_39n find gate_error at=39n
let gate_bias_error_mv = gate_error_at_39n*1e3
print tail_error_pct gate_bias_error_mv
.endc
