v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CROSS-COUPLED PAIR} 2400 -740 0 0 0.4 0.4 {}
T {2.55 mA a side at tt with the trimmed
Q code 12; wide enough to keep the tails
out of triode at 1.14 V} 2340 -625 0 0 0.2 0.2 {}
T {matched to M5} 2750 -615 0 0 0.2 0.2 {}
T {about 290 ohm between split sources:
less would let one DAC step move the
bandwidth more than 15 MHz (11.2 to 14.4 MHz
now), more lets Re(Y) fall near 7 GHz} 2490 -410 0 0 0.2 0.2 {}
T {RISING-LOSS BRANCH} 3200 -740 0 0 0.4 0.4 {}
T {about 13 ohm each (14 um wide), rppd so
the branch loss holds from -20 to 85 C;
smaller than the first cell's 22 ohm branch
because the short unit tails cut the pair's
rise to about 6 % (doc/compression.md)} 3420 -570 0 0 0.2 0.2 {}
T {svaricap held in accumulation (well at vss),
its C moves 4 % against the cmim's 10 %} 3420 -450 0 0 0.2 0.2 {}
T {TAILS P SIDE} 100 -250 0 0 0.5 0.5 {}
T {ALWAYS ON, 8 UNITS, 1.02 MA AT TT} 120 -150 0 0 0.3 0.3 {}
T {BIT 0, 1 UNIT, 128 UA AT TT} 620 -150 0 0 0.3 0.3 {}
T {BIT 1, 2 UNITS, 255 UA} 1120 -150 0 0 0.3 0.3 {}
T {BIT 2, 4 UNITS, 510 UA} 1620 -150 0 0 0.3 0.3 {}
T {BIT 3, 8 UNITS, 1.02 MA} 2120 -150 0 0 0.3 0.3 {}
T {unit tail 6.44 um, l 0.13 um: a short tail
puts little capacitance on the source node,
so the pair's conductance rises only about
6 % to 7 GHz. Eight units on and a unit of
1.15 times the 5.6 um one at its density
span slow from 1.14 to 1.26 V, where the
pair's conductance at a code falls 5 %;
always on 0.40 of 2.55 mA at tt, 0.47 at fast} 380 -20 0 0 0.2 0.2 {}
T {always on, same stack
as the DAC bits} 380 120 0 0 0.2 0.2 {}
T {unit degeneration resistor, one per unit:
rppd 1.01 by 1.75 um, 66 mV at tt; it also
degenerates the tail's noise (halving it
raised the noise figure at slow, doc/compression.md)} 380 230 0 0 0.2 0.2 {}
T {one unit: one step moves the
bandwidth 11.2 to 14.4 MHz} 880 -20 0 0 0.2 0.2 {}
T {bit switch} 880 120 0 0 0.2 0.2 {}
T {unit resistor} 880 230 0 0 0.2 0.2 {}
T {two LSB} 1380 -20 0 0 0.2 0.2 {}
T {bit switch} 1380 120 0 0 0.2 0.2 {}
T {unit resistors, one per unit} 1380 230 0 0 0.2 0.2 {}
T {four LSB} 1880 -20 0 0 0.2 0.2 {}
T {bit switch} 1880 120 0 0 0.2 0.2 {}
T {unit resistors, one per unit} 1880 230 0 0 0.2 0.2 {}
T {eight LSB} 2380 -20 0 0 0.2 0.2 {}
T {bit switch} 2380 120 0 0 0.2 0.2 {}
T {unit resistors, one per unit} 2380 230 0 0 0.2 0.2 {}
T {TAILS N SIDE} 3000 -250 0 0 0.5 0.5 {}
T {BIT 3, 8 UNITS, 1.02 MA} 3020 -150 0 0 0.3 0.3 {}
T {BIT 2, 4 UNITS, 510 UA} 3520 -150 0 0 0.3 0.3 {}
T {BIT 1, 2 UNITS, 255 UA} 4020 -150 0 0 0.3 0.3 {}
T {BIT 0, 1 UNIT, 128 UA AT TT} 4520 -150 0 0 0.3 0.3 {}
T {ALWAYS ON, 8 UNITS, 1.02 MA AT TT} 5020 -150 0 0 0.3 0.3 {}
T {as T4P} 3280 -20 0 0 0.2 0.2 {}
T {as S4P} 3280 120 0 0 0.2 0.2 {}
T {as R4P} 3280 230 0 0 0.2 0.2 {}
T {as T3P} 3780 -20 0 0 0.2 0.2 {}
T {as S3P} 3780 120 0 0 0.2 0.2 {}
T {as R3P} 3780 230 0 0 0.2 0.2 {}
T {as T2P} 4280 -20 0 0 0.2 0.2 {}
T {as S2P} 4280 120 0 0 0.2 0.2 {}
T {as R2P} 4280 230 0 0 0.2 0.2 {}
T {as T1P} 4780 -20 0 0 0.2 0.2 {}
T {as S1P} 4780 120 0 0 0.2 0.2 {}
T {as R1P} 4780 230 0 0 0.2 0.2 {}
T {as T0P} 5280 -20 0 0 0.2 0.2 {}
T {as S0P} 5280 120 0 0 0.2 0.2 {}
T {as R0P} 5280 230 0 0 0.2 0.2 {}
N 2470 -530 2470 -570 {lab=tank_p}
N 2470 -500 2570 -500 {lab=vss}
N 2470 -470 2470 -430 {lab=s_p}
N 2470 -430 2670 -430 {lab=s_p}
N 2470 -430 2470 -80 {lab=s_p}
N 2870 -530 2870 -570 {lab=tank_n}
N 2870 -500 2970 -500 {lab=vss}
N 2870 -470 2870 -340 {lab=s_n}
N 2670 -370 2670 -340 {lab=s_n}
N 2670 -340 2870 -340 {lab=s_n}
N 2870 -340 2870 -80 {lab=s_n}
N 220 -80 720 -80 {lab=s_p}
N 720 -80 1220 -80 {lab=s_p}
N 1220 -80 1720 -80 {lab=s_p}
N 1720 -80 2220 -80 {lab=s_p}
N 2220 -80 2470 -80 {lab=s_p}
N 2870 -80 3120 -80 {lab=s_n}
N 3120 -80 3620 -80 {lab=s_n}
N 3620 -80 4120 -80 {lab=s_n}
N 4120 -80 4620 -80 {lab=s_n}
N 4620 -80 5120 -80 {lab=s_n}
N 220 340 720 340 {lab=vss}
N 720 340 1220 340 {lab=vss}
N 1220 340 1720 340 {lab=vss}
N 1720 340 2220 340 {lab=vss}
N 2220 340 3120 340 {lab=vss}
N 3120 340 3620 340 {lab=vss}
N 3620 340 4120 340 {lab=vss}
N 4120 340 4620 340 {lab=vss}
N 4620 340 5120 340 {lab=vss}
N 220 -80 220 -30 {lab=s_p}
N 220 0 320 0 {lab=vss}
N 220 30 220 70 {lab=a0p}
N 220 70 220 110 {lab=a0p}
N 220 140 320 140 {lab=vss}
N 220 170 220 200 {lab=r0p}
N 220 200 220 230 {lab=r0p}
N 220 290 220 340 {lab=vss}
N 720 -80 720 -30 {lab=s_p}
N 720 0 820 0 {lab=vss}
N 720 30 720 70 {lab=a1p}
N 720 70 720 110 {lab=a1p}
N 720 140 820 140 {lab=vss}
N 720 170 720 200 {lab=r1p}
N 720 200 720 230 {lab=r1p}
N 720 290 720 340 {lab=vss}
N 1220 -80 1220 -30 {lab=s_p}
N 1220 0 1320 0 {lab=vss}
N 1220 30 1220 70 {lab=a2p}
N 1220 70 1220 110 {lab=a2p}
N 1220 140 1320 140 {lab=vss}
N 1220 170 1220 200 {lab=r2p}
N 1220 200 1220 230 {lab=r2p}
N 1220 290 1220 340 {lab=vss}
N 1720 -80 1720 -30 {lab=s_p}
N 1720 0 1820 0 {lab=vss}
N 1720 30 1720 70 {lab=a3p}
N 1720 70 1720 110 {lab=a3p}
N 1720 140 1820 140 {lab=vss}
N 1720 170 1720 200 {lab=r3p}
N 1720 200 1720 230 {lab=r3p}
N 1720 290 1720 340 {lab=vss}
N 2220 -80 2220 -30 {lab=s_p}
N 2220 0 2320 0 {lab=vss}
N 2220 30 2220 70 {lab=a4p}
N 2220 70 2220 110 {lab=a4p}
N 2220 140 2320 140 {lab=vss}
N 2220 170 2220 200 {lab=r4p}
N 2220 200 2220 230 {lab=r4p}
N 2220 290 2220 340 {lab=vss}
N 3120 -80 3120 -30 {lab=s_n}
N 3120 0 3220 0 {lab=vss}
N 3120 30 3120 70 {lab=a4n}
N 3120 70 3120 110 {lab=a4n}
N 3120 140 3220 140 {lab=vss}
N 3120 170 3120 200 {lab=r4n}
N 3120 200 3120 230 {lab=r4n}
N 3120 290 3120 340 {lab=vss}
N 3620 -80 3620 -30 {lab=s_n}
N 3620 0 3720 0 {lab=vss}
N 3620 30 3620 70 {lab=a3n}
N 3620 70 3620 110 {lab=a3n}
N 3620 140 3720 140 {lab=vss}
N 3620 170 3620 200 {lab=r3n}
N 3620 200 3620 230 {lab=r3n}
N 3620 290 3620 340 {lab=vss}
N 4120 -80 4120 -30 {lab=s_n}
N 4120 0 4220 0 {lab=vss}
N 4120 30 4120 70 {lab=a2n}
N 4120 70 4120 110 {lab=a2n}
N 4120 140 4220 140 {lab=vss}
N 4120 170 4120 200 {lab=r2n}
N 4120 200 4120 230 {lab=r2n}
N 4120 290 4120 340 {lab=vss}
N 4620 -80 4620 -30 {lab=s_n}
N 4620 0 4720 0 {lab=vss}
N 4620 30 4620 70 {lab=a1n}
N 4620 70 4620 110 {lab=a1n}
N 4620 140 4720 140 {lab=vss}
N 4620 170 4620 200 {lab=r1n}
N 4620 200 4620 230 {lab=r1n}
N 4620 290 4620 340 {lab=vss}
N 5120 -80 5120 -30 {lab=s_n}
N 5120 0 5220 0 {lab=vss}
N 5120 30 5120 70 {lab=a0n}
N 5120 70 5120 110 {lab=a0n}
N 5120 140 5220 140 {lab=vss}
N 5120 170 5120 200 {lab=r0n}
N 5120 200 5120 230 {lab=r0n}
N 5120 290 5120 340 {lab=vss}
C {iopin.sym} -200 -560 0 0 {name=p1 lab=tank_p}
C {iopin.sym} -200 -520 0 0 {name=p2 lab=tank_n}
C {ipin.sym} -200 -480 0 0 {name=p3 lab=vb_tail}
C {ipin.sym} -200 -440 0 0 {name=p4 lab=q0}
C {ipin.sym} -200 -400 0 0 {name=p5 lab=q1}
C {ipin.sym} -200 -360 0 0 {name=p6 lab=q2}
C {ipin.sym} -200 -320 0 0 {name=p7 lab=q3}
C {iopin.sym} -200 -280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -200 -240 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 -500 0 0 {name=M5
l=0.13u
w=40u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2850 -500 0 0 {name=M6
l=0.13u
w=40u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 2670 -400 0 0 {name=RD
w=1.2e-6
l=1.05e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=T0P
l=0.13u
w=51.52u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 140 0 0 {name=S0P
l=0.13u
w=51.48u
ng=24
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 220 260 0 0 {name=R0P[7:0]
w=1.01e-6
l=1.75e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 0 0 0 {name=T0N
l=0.13u
w=51.52u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 140 0 0 {name=S0N
l=0.13u
w=51.48u
ng=24
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 5120 260 0 0 {name=R0N[7:0]
w=1.01e-6
l=1.75e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=T1P
l=0.13u
w=6.44u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 140 0 0 {name=S1P
l=0.13u
w=6.435u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 720 260 0 0 {name=R1P
w=1.01e-6
l=1.75e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 0 0 0 {name=T1N
l=0.13u
w=6.44u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 140 0 0 {name=S1N
l=0.13u
w=6.435u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 4620 260 0 0 {name=R1N
w=1.01e-6
l=1.75e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=T2P
l=0.13u
w=12.88u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 140 0 0 {name=S2P
l=0.13u
w=12.87u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 1220 260 0 0 {name=R2P[1:0]
w=1.01e-6
l=1.75e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 0 0 0 {name=T2N
l=0.13u
w=12.88u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 140 0 0 {name=S2N
l=0.13u
w=12.87u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 4120 260 0 0 {name=R2N[1:0]
w=1.01e-6
l=1.75e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 0 0 0 {name=T3P
l=0.13u
w=25.76u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 140 0 0 {name=S3P
l=0.13u
w=25.74u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 1720 260 0 0 {name=R3P[3:0]
w=1.01e-6
l=1.75e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 0 0 0 {name=T3N
l=0.13u
w=25.76u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 140 0 0 {name=S3N
l=0.13u
w=25.74u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 3620 260 0 0 {name=R3N[3:0]
w=1.01e-6
l=1.75e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=T4P
l=0.13u
w=51.52u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 140 0 0 {name=S4P
l=0.13u
w=51.48u
ng=24
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 2220 260 0 0 {name=R4P[7:0]
w=1.01e-6
l=1.75e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 0 0 0 {name=T4N
l=0.13u
w=51.52u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 140 0 0 {name=S4N
l=0.13u
w=51.48u
ng=24
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 3120 260 0 0 {name=R4N[7:0]
w=1.01e-6
l=1.75e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2470 -570 0 1 {name=l9 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 2430 -500 0 0 {name=l10 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 2570 -500 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2870 -570 0 1 {name=l12 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 2830 -500 0 0 {name=l13 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 2970 -500 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -80 0 0 {name=l18 sig_type=std_logic lab=s_p}
C {lab_pin.sym} 5120 -80 0 1 {name=l19 sig_type=std_logic lab=s_n}
C {lab_pin.sym} 220 340 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5120 340 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 0 0 0 {name=l22 sig_type=std_logic lab=vb_tail}
C {lab_pin.sym} 320 0 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 70 0 0 {name=l24 sig_type=std_logic lab=a0p}
C {lab_pin.sym} 180 140 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 140 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l27 sig_type=std_logic lab=r0p}
C {lab_pin.sym} 680 0 0 0 {name=l28 sig_type=std_logic lab=vb_tail}
C {lab_pin.sym} 820 0 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 70 0 0 {name=l30 sig_type=std_logic lab=a1p}
C {lab_pin.sym} 680 140 0 0 {name=l31 sig_type=std_logic lab=q0}
C {lab_pin.sym} 820 140 0 1 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 200 0 0 {name=l33 sig_type=std_logic lab=r1p}
C {lab_pin.sym} 1180 0 0 0 {name=l34 sig_type=std_logic lab=vb_tail}
C {lab_pin.sym} 1320 0 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 70 0 0 {name=l36 sig_type=std_logic lab=a2p}
C {lab_pin.sym} 1180 140 0 0 {name=l37 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1320 140 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l39 sig_type=std_logic lab=r2p}
C {lab_pin.sym} 1680 0 0 0 {name=l40 sig_type=std_logic lab=vb_tail}
C {lab_pin.sym} 1820 0 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 70 0 0 {name=l42 sig_type=std_logic lab=a3p}
C {lab_pin.sym} 1680 140 0 0 {name=l43 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1820 140 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 200 0 0 {name=l45 sig_type=std_logic lab=r3p}
C {lab_pin.sym} 2180 0 0 0 {name=l46 sig_type=std_logic lab=vb_tail}
C {lab_pin.sym} 2320 0 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 70 0 0 {name=l48 sig_type=std_logic lab=a4p}
C {lab_pin.sym} 2180 140 0 0 {name=l49 sig_type=std_logic lab=q3}
C {lab_pin.sym} 2320 140 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 200 0 0 {name=l51 sig_type=std_logic lab=r4p}
C {lab_pin.sym} 3080 0 0 0 {name=l52 sig_type=std_logic lab=vb_tail}
C {lab_pin.sym} 3220 0 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3120 70 0 0 {name=l54 sig_type=std_logic lab=a4n}
C {lab_pin.sym} 3080 140 0 0 {name=l55 sig_type=std_logic lab=q3}
C {lab_pin.sym} 3220 140 0 1 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3120 200 0 0 {name=l57 sig_type=std_logic lab=r4n}
C {lab_pin.sym} 3580 0 0 0 {name=l58 sig_type=std_logic lab=vb_tail}
C {lab_pin.sym} 3720 0 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3620 70 0 0 {name=l60 sig_type=std_logic lab=a3n}
C {lab_pin.sym} 3580 140 0 0 {name=l61 sig_type=std_logic lab=q2}
C {lab_pin.sym} 3720 140 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3620 200 0 0 {name=l63 sig_type=std_logic lab=r3n}
C {lab_pin.sym} 4080 0 0 0 {name=l64 sig_type=std_logic lab=vb_tail}
C {lab_pin.sym} 4220 0 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4120 70 0 0 {name=l66 sig_type=std_logic lab=a2n}
C {lab_pin.sym} 4080 140 0 0 {name=l67 sig_type=std_logic lab=q1}
C {lab_pin.sym} 4220 140 0 1 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4120 200 0 0 {name=l69 sig_type=std_logic lab=r2n}
C {lab_pin.sym} 4580 0 0 0 {name=l70 sig_type=std_logic lab=vb_tail}
C {lab_pin.sym} 4720 0 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4620 70 0 0 {name=l72 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 4580 140 0 0 {name=l73 sig_type=std_logic lab=q0}
C {lab_pin.sym} 4720 140 0 1 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4620 200 0 0 {name=l75 sig_type=std_logic lab=r1n}
C {lab_pin.sym} 5080 0 0 0 {name=l76 sig_type=std_logic lab=vb_tail}
C {lab_pin.sym} 5220 0 0 1 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5120 70 0 0 {name=l78 sig_type=std_logic lab=a0n}
C {lab_pin.sym} 5080 140 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5220 140 0 1 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5120 200 0 0 {name=l81 sig_type=std_logic lab=r0n}
C {sg13g2_pr/rppd.sym} 3300 -530 0 0 {name=RBP
w=14e-6
l=1e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 3500 -530 0 0 {name=RBN
w=14e-6
l=1e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_svaricap.sym} 3400 -400 0 0 {name=VB
model=sg13_hv_svaricap
w=9.74u
l=0.8u
Nx=6
spiceprefix=X
}
C {lab_pin.sym} 3300 -560 0 0 {name=l15 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 3300 -500 0 0 {name=l16 sig_type=std_logic lab=bp}
C {lab_pin.sym} 3500 -560 0 1 {name=l17 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 3500 -500 0 1 {name=l90 sig_type=std_logic lab=bm}
C {lab_pin.sym} 3440 -400 0 1 {name=l91 sig_type=std_logic lab=bp}
C {lab_pin.sym} 3360 -400 0 0 {name=l92 sig_type=std_logic lab=bm}
C {lab_pin.sym} 3400 -430 0 0 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3400 -370 0 0 {name=l94 sig_type=std_logic lab=vss}
