* qtank_lna with its supply, reference and code drivers, shared by the testbenches

.include ../spice/trim.spice

* CELLS
* signoff drops these copies for the cells its configuration lists, so a configuration of one
* drawn block simulates that block extracted and the others from their schematics.
.include ../build/xschem/qtank_input.spice
.include ../build/xschem/qtank_qenh.spice
.include ../build/xschem/qtank_varbank.spice
.include ../build/xschem/qtank_bias.spice
.include ../build/xschem/qtank_buffer.spice
.include ../spice/qtank_core.spice
.include ../spice/qtank_lna.spice

* CODES
* A search alters code_q, code_c, code_vtune and code_i. Bits are CMOS levels of the supply.
.param code_q = {trim_q}
.param code_c = {trim_c}
.param code_vtune = {trim_vtune}
.param code_i = {trim_i}
.param bit_q0 = {code_q - 2*floor(code_q/2)}
.param bit_q1 = {floor(code_q/2) - 2*floor(code_q/4)}
.param bit_q2 = {floor(code_q/4) - 2*floor(code_q/8)}
.param bit_q3 = {floor(code_q/8)}
.param bit_c0 = {code_c - 2*floor(code_c/2)}
.param bit_c1 = {floor(code_c/2) - 2*floor(code_c/4)}
.param bit_c2 = {floor(code_c/4)}
.param bit_i0 = {code_i - 2*floor(code_i/2)}
.param bit_i1 = {floor(code_i/2)}

* SUPPLY AND REFERENCE
* The DC values serve .op, .ac and .noise; transients start from the 1 ns ramp with uic.
vdd vdd 0 dc {vdd} pwl(0 0 1n {vdd})
iref vdd iref dc 100u pwl(0 0 1n 100u)

* CODE DRIVERS
* 1 kohm source resistance, 50 ps edges once the supply is up
vq0 dq0 0 dc {bit_q0*vdd} pulse(0 {bit_q0*vdd} 1n 50p 50p 1 2)
vq1 dq1 0 dc {bit_q1*vdd} pulse(0 {bit_q1*vdd} 1n 50p 50p 1 2)
vq2 dq2 0 dc {bit_q2*vdd} pulse(0 {bit_q2*vdd} 1n 50p 50p 1 2)
vq3 dq3 0 dc {bit_q3*vdd} pulse(0 {bit_q3*vdd} 1n 50p 50p 1 2)
vc0 dc0 0 dc {bit_c0*vdd} pulse(0 {bit_c0*vdd} 1n 50p 50p 1 2)
vc1 dc1 0 dc {bit_c1*vdd} pulse(0 {bit_c1*vdd} 1n 50p 50p 1 2)
vc2 dc2 0 dc {bit_c2*vdd} pulse(0 {bit_c2*vdd} 1n 50p 50p 1 2)
vvt dvt 0 dc {code_vtune} pulse(0 {code_vtune} 1n 50p 50p 1 2)
vi0 di0 0 dc {bit_i0*vdd} pulse(0 {bit_i0*vdd} 1n 50p 50p 1 2)
vi1 di1 0 dc {bit_i1*vdd} pulse(0 {bit_i1*vdd} 1n 50p 50p 1 2)
rq0 dq0 q0 1k
rq1 dq1 q1 1k
rq2 dq2 q2 1k
rq3 dq3 q3 1k
rc0 dc0 c0 1k
rc1 dc1 c1 1k
rc2 dc2 c2 1k
rvt dvt vtune 1k
ri0 di0 i0 1k
ri1 di1 i1 1k

* LNA
xdut rf_p rf_n tank_p tank_n out_p out_n q0 q1 q2 q3 c0 c1 c2 vtune i0 i1 iref vdd 0 qtank_lna
