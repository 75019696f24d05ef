* varbank: capacitance of the varactor bank against code, vtune and swing, with its real bias

.include ../spice/trim.spice

* BIAS CELL FOR vb_var
vdd vdd 0 dc {vdd}
iref vdd iref dc 100u
xbias iref vb_in vb_cas vb_tail vb_var vb_buf vdd 0 0 0 qtank_bias
cin vb_in 0 1p
ccas vb_cas 0 1p
ctail vb_tail 0 1p
cbuf vb_buf 0 1p

* CODE DRIVERS
.param code_c = {trim_c}
.param code_vtune = {trim_vtune}
vc0 dc0 0 dc {(code_c - 2*floor(code_c/2))*vdd}
vc1 dc1 0 dc {(floor(code_c/2) - 2*floor(code_c/4))*vdd}
vc2 dc2 0 dc {floor(code_c/4)*vdd}
vvt dvt 0 dc {code_vtune}
rc0 dc0 c0 1k
rc1 dc1 c1 1k
rc2 dc2 c2 1k
rvt dvt vtune 1k

* TANK DRIVE
* Tank nodes held at vdd with a differential tone of swing_peak volts
.param swing_peak = 0.01
vtp tank_p 0 dc {vdd} ac 0.5 sin({vdd} {swing_peak/2} 5.25e9 0 0 0)
vtn tank_n 0 dc {vdd} ac 0.5 180 sin({vdd} {swing_peak/2} 5.25e9 0 0 180)
xbank tank_p tank_n c0 c1 c2 vtune vb_var 0 qtank_varbank

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* C against swing at the trimmed codes, from the fundamental of the tank current
alterparam swing_peak = 0.01
reset
tran 1p 12n 0 1p
let current = -i(vtp)
let drive = v(tank_p) - v(tank_n)
wrdata varbank_swing_0.01.txt current drive
setplot const

alterparam swing_peak = 0.15
reset
tran 1p 12n 0 1p
let current = -i(vtp)
let drive = v(tank_p) - v(tank_n)
wrdata varbank_swing_0.15.txt current drive
setplot const

alterparam swing_peak = 0.3
reset
tran 1p 12n 0 1p
let current = -i(vtp)
let drive = v(tank_p) - v(tank_n)
wrdata varbank_swing_0.3.txt current drive
setplot const

* small-signal C against coarse code and vtune
let c_table = vector(24)
let index = 0
foreach coarse 0 1 2 3 4 5 6 7
  foreach tune 0 0.6 1.2
    alterparam code_c = $coarse
    alterparam code_vtune = $tune
    reset
    ac lin 1 5.25e9 5.25e9
    let y = -i(vtp)/(v(tank_p) - v(tank_n))
    let c_diff = imag(y)/(2*3.141592653589793*5.25e9)
    let c_table[index] = c_diff
    setplot const
    let index = index + 1
  end
end
print c_table > varbank_c.txt
.endc
