v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -340 -250 0 0 0.3 0.3 {}
T {FOLLOWER P SIDE} 140 -280 0 0 0.3 0.3 {}
T {FOLLOWER N SIDE} 840 -280 0 0 0.3 0.3 {}
T {follower, small gate load
on the tank} 340 -130 0 0 0.2 0.2 {}
T {0.43 mA sink, stays on at -45 dBm
into the mixer load} 340 -20 0 0 0.2 0.2 {}
T {0.1 V degeneration} 340 100 0 0 0.2 0.2 {}
T {matched to XM7} 1040 -130 0 0 0.2 0.2 {}
T {matched to XM9} 1040 -20 0 0 0.2 0.2 {}
T {matched to XR9} 1040 100 0 0 0.2 0.2 {}
N 100 -220 220 -220 {lab=vdd}
N 220 -220 920 -220 {lab=vdd}
N 220 -220 220 -130 {lab=vdd}
N 920 -220 920 -130 {lab=vdd}
N 220 -70 220 -50 {lab=out_p}
N 220 -50 220 -30 {lab=out_p}
N 220 -50 260 -50 {lab=out_p}
N 230 -100 230 0 {lab=vss}
N 220 -100 230 -100 {lab=vss}
N 220 0 230 0 {lab=vss}
N 230 0 230 50 {lab=vss}
N 220 30 220 60 {lab=r9}
N 220 60 220 90 {lab=r9}
N 220 150 220 200 {lab=vss}
N 100 200 220 200 {lab=vss}
N 220 200 920 200 {lab=vss}
N 920 -70 920 -50 {lab=out_n}
N 920 -50 920 -30 {lab=out_n}
N 920 -50 960 -50 {lab=out_n}
N 930 -100 930 0 {lab=vss}
N 920 -100 930 -100 {lab=vss}
N 920 0 930 0 {lab=vss}
N 930 0 930 50 {lab=vss}
N 920 30 920 60 {lab=r10}
N 920 60 920 90 {lab=r10}
N 920 150 920 200 {lab=vss}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=tank_p}
C {ipin.sym} -300 -170 0 0 {name=p2 lab=tank_n}
C {opin.sym} -280 -140 0 0 {name=p3 lab=out_p}
C {opin.sym} -280 -110 0 0 {name=p4 lab=out_n}
C {ipin.sym} -300 -80 0 0 {name=p5 lab=vb_buf}
C {iopin.sym} -280 -50 0 0 {name=p6 lab=vdd}
C {iopin.sym} -280 -20 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=M7
l=0.13u
w=20u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M9
l=0.5u
w=18u
ng=9
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 220 120 0 0 {name=R9
w=4.5u
l=3.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -100 0 0 {name=M8
l=0.13u
w=20u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M10
l=0.5u
w=18u
ng=9
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 920 120 0 0 {name=R10
w=4.5u
l=3.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 100 -220 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 200 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 -100 0 0 {name=l3 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 180 0 0 0 {name=l4 sig_type=std_logic lab=vb_buf}
C {lab_pin.sym} 260 -50 0 1 {name=l5 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 230 50 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 60 0 0 {name=l7 sig_type=std_logic lab=r9}
C {lab_pin.sym} 880 -100 0 0 {name=l8 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 880 0 0 0 {name=l9 sig_type=std_logic lab=vb_buf}
C {lab_pin.sym} 960 -50 0 1 {name=l10 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 930 50 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 60 0 0 {name=l12 sig_type=std_logic lab=r10}
T {WIRE LOADS} 0 280 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 400 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=lw1a sig_type=std_logic lab=out_p}
C {lab_pin.sym} 0 430 0 0 {name=lw1b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 120 400 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 120 370 0 0 {name=lw2a sig_type=std_logic lab=out_n}
C {lab_pin.sym} 120 430 0 0 {name=lw2b sig_type=std_logic lab=vss}
T {estimated wire loads, 10f a net} 0 460 0 0 0.2 0.2 {}
