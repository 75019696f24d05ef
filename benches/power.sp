* power: supply power at the trimmed codes from an idle transient after power-up

.include lna_fixture.spice

* SOURCE AT REST
vs sp sn dc 0
rs_p rf_p sp 25
rs_n sn rf_n 25

.control
save i(vdd) v(vdd) v(xdut.cs) v(xdut.xcore.xqenh.s_p) v(xdut.xcore.xqenh.a0p) v(xdut.xcore.xqenh.a4p) v(xdut.xcore.xqenh.r0p) v(xdut.xcore.xinput.x_p) v(out_p) v(xdut.xcore.xbuffer.r9)
tran 10p 40n 0 10p uic
let supply_power = -v(vdd)*i(vdd)
meas tran power_avg avg supply_power from=30n to=40n
let power_mw = power_avg*1e3

* branch currents and tail headroom at the end of the run
meas tran cs_volts find v(xdut.cs) at=40n
let input_ma = cs_volts/(2*3.141592653589793*5.25e9*1n/10)*1e3
meas tran tail_source find v(xdut.xcore.xqenh.s_p) at=40n
meas tran tail_drain_always_on find v(xdut.xcore.xqenh.a0p) at=40n
let tail_vds_v = tail_source - tail_drain_always_on
meas tran cascode_source find v(xdut.xcore.xinput.x_p) at=40n
meas tran buffer_out find v(out_p) at=40n
print power_mw input_ma tail_vds_v
.endc
