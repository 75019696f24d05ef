v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -340 -250 0 0 0.3 0.3 {}
T {INPUT PAIR P SIDE} 40 -320 0 0 0.3 0.3 {}
T {INPUT PAIR N SIDE} 740 -320 0 0 0.3 0.3 {}
T {cascode, small drain cap
on the tank} 440 -130 0 0 0.2 0.2 {}
T {0.86 mA at tt with the trimmed input
code 1 (the code scales it 0.69 to 1.16
of code 2); sized for gm/Id near 13} 440 0 0 0 0.2 0.2 {}
T {24 kohm, large against the
input resistance at the match} 90 -210 0 1 0.2 0.2 {}
T {tops up Cgs so that the 3 nH
match resonates at 5.2 GHz} 140 140 0 0 0.2 0.2 {}
T {matched to XM3} 1140 -130 0 0 0.2 0.2 {}
T {matched to XM1} 1140 0 0 0 0.2 0.2 {}
T {matched to XR1} 790 -210 0 1 0.2 0.2 {}
T {matched to XCX1} 840 140 0 0 0.2 0.2 {}
N 320 -200 320 -130 {lab=tank_p}
N 320 -70 320 -50 {lab=x_p}
N 320 -50 320 -30 {lab=x_p}
N 320 -100 330 -100 {lab=vss}
N 320 0 330 0 {lab=vss}
N 330 -100 330 0 {lab=vss}
N 330 0 330 50 {lab=vss}
N 60 0 120 0 {lab=g_p}
N 120 0 200 0 {lab=g_p}
N 200 0 280 0 {lab=g_p}
N 120 -170 120 0 {lab=g_p}
N 200 0 200 30 {lab=g_p}
N 200 90 200 120 {lab=cs}
N 200 120 320 120 {lab=cs}
N 320 30 320 120 {lab=cs}
N 1020 -200 1020 -130 {lab=tank_n}
N 1020 -70 1020 -50 {lab=x_n}
N 1020 -50 1020 -30 {lab=x_n}
N 1020 -100 1030 -100 {lab=vss}
N 1020 0 1030 0 {lab=vss}
N 1030 -100 1030 0 {lab=vss}
N 1030 0 1030 50 {lab=vss}
N 760 0 820 0 {lab=g_n}
N 820 0 900 0 {lab=g_n}
N 900 0 980 0 {lab=g_n}
N 820 -170 820 0 {lab=g_n}
N 900 0 900 30 {lab=g_n}
N 900 90 900 120 {lab=cs}
N 900 120 1020 120 {lab=cs}
N 1020 30 1020 120 {lab=cs}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=g_p}
C {ipin.sym} -300 -170 0 0 {name=p2 lab=g_n}
C {iopin.sym} -280 -140 0 0 {name=p3 lab=cs}
C {opin.sym} -280 -110 0 0 {name=p4 lab=tank_p}
C {opin.sym} -280 -80 0 0 {name=p5 lab=tank_n}
C {ipin.sym} -300 -50 0 0 {name=p6 lab=vb_in}
C {ipin.sym} -300 -20 0 0 {name=p7 lab=vb_cas}
C {iopin.sym} -280 10 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M1
l=0.13u
w=100u
ng=50
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=M3
l=0.13u
w=60u
ng=30
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} 120 -200 0 0 {name=R1
w=0.5u
l=7.4u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 200 60 0 0 {name=CX1
model=cap_cmim
w=7.5u
l=7.5u
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M2
l=0.13u
w=100u
ng=50
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=M4
l=0.13u
w=60u
ng=30
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} 820 -200 0 0 {name=R2
w=0.5u
l=7.4u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 900 60 0 0 {name=CX2
model=cap_cmim
w=7.5u
l=7.5u
m=1
spiceprefix=X
}
C {lab_pin.sym} 320 -200 0 1 {name=l1 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 280 -100 0 0 {name=l2 sig_type=std_logic lab=vb_cas}
C {lab_pin.sym} 320 -50 0 0 {name=l3 sig_type=std_logic lab=x_p}
C {lab_pin.sym} 330 50 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 60 0 0 0 {name=l5 sig_type=std_logic lab=g_p}
C {lab_pin.sym} 120 -230 0 0 {name=l6 sig_type=std_logic lab=vb_in}
C {lab_pin.sym} 320 120 0 1 {name=l7 sig_type=std_logic lab=cs}
C {lab_pin.sym} 1020 -200 0 1 {name=l8 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 980 -100 0 0 {name=l9 sig_type=std_logic lab=vb_cas}
C {lab_pin.sym} 1020 -50 0 0 {name=l10 sig_type=std_logic lab=x_n}
C {lab_pin.sym} 1030 50 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 0 0 0 {name=l12 sig_type=std_logic lab=g_n}
C {lab_pin.sym} 820 -230 0 0 {name=l13 sig_type=std_logic lab=vb_in}
C {lab_pin.sym} 1020 120 0 1 {name=l14 sig_type=std_logic lab=cs}
