v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -400 -380 0 0 0.3 0.3 {}
T {TAIL REFERENCE} 60 -400 0 0 0.3 0.3 {}
T {WIDLAR LEG} 900 -400 0 0 0.3 0.3 {}
T {INPUT REPLICA} 1600 -400 0 0 0.3 0.3 {}
T {BUFFER BIAS} 2300 -400 0 0 0.3 0.3 {}
T {CASCODE GATE AND VARACTOR BIAS} 3000 -400 0 0 0.3 0.3 {}
T {reference diode, the tails' current density} 440 -115 0 0 0.2 0.2 {}
T {always-on copy of the bit switch} 440 35 0 0 0.2 0.2 {}
T {rsil, about 1 kohm: +3100 ppm/K against the tails'
rppd raises the tails when hot and at wcs} 450 135 0 0 0.2 0.2 {}
T {1 kohm, isolates the tail line
from the reference} 110 -60 0 1 0.2 0.2 {}
T {PMOS diode for the replica
and buffer legs} 1140 -250 0 0 0.2 0.2 {}
T {degenerated copy of the reference; MW at
l = 0.13 um and 2.6 um keeps vb_in where it was
when MR became l = 0.13 um (doc/design_failures.md)} 1140 -115 0 0 0.2 0.2 {}
T {sets the Widlar current} 1150 135 0 0 0.2 0.2 {}
T {base of the input current code: 0.69 of
the replica current at code 2} 1840 -250 0 0 0.2 0.2 {}
T {two fingers of the input device,
ratio 25} 1840 -115 0 0 0.2 0.2 {}
T {carries the DC drop of the
tail inductor} 1850 135 0 0 0.2 0.2 {}
T {matched to XMP} 2540 -250 0 0 0.2 0.2 {}
T {sink ratio 9} 2540 -115 0 0 0.2 0.2 {}
T {scaled from XR9 by the sink ratio} 2550 135 0 0 0.2 0.2 {}
T {filtered vdd for the
cascode gates} 3230 -250 0 0 0.2 0.2 {}
T {RC filter with XRC, 3 ns} 3220 -100 0 0 0.2 0.2 {}
T {AC ground for the gate
bias resistors} 3220 100 0 0 0.2 0.2 {}
T {AC ground for the varactor
gate resistors} 4120 140 0 0 0.2 0.2 {}
N 60 -320 1020 -320 {lab=vdd}
N 1020 -320 1030 -320 {lab=vdd}
N 1030 -320 1720 -320 {lab=vdd}
N 1720 -320 1730 -320 {lab=vdd}
N 1730 -320 2420 -320 {lab=vdd}
N 2420 -320 2430 -320 {lab=vdd}
N 2430 -320 3100 -320 {lab=vdd}
N 3100 -320 3500 -320 {lab=vdd}
N 60 260 320 260 {lab=vss}
N 320 260 1020 260 {lab=vss}
N 1020 260 1720 260 {lab=vss}
N 1720 260 2420 260 {lab=vss}
N 2420 260 3100 260 {lab=vss}
N 3100 260 3500 260 {lab=vss}
N 3500 260 4000 260 {lab=vss}
N 60 -160 140 -160 {lab=iref}
N 140 -160 260 -160 {lab=iref}
N 260 -160 320 -160 {lab=iref}
N 320 -160 940 -160 {lab=iref}
N 320 -160 320 -130 {lab=iref}
N 260 -160 260 -100 {lab=iref}
N 260 -100 280 -100 {lab=iref}
N 140 -160 140 -70 {lab=iref}
N 140 -10 140 20 {lab=vb_tail}
N 320 -70 320 -40 {lab=ar}
N 320 -40 320 20 {lab=ar}
N 320 80 320 100 {lab=rr}
N 320 100 320 120 {lab=rr}
N 320 180 320 260 {lab=vss}
N 320 -100 330 -100 {lab=vss}
N 320 50 330 50 {lab=vss}
N 330 -100 330 50 {lab=vss}
N 330 50 330 100 {lab=vss}
N 1020 -320 1020 -260 {lab=vdd}
N 1020 -230 1030 -230 {lab=vdd}
N 1030 -320 1030 -230 {lab=vdd}
N 980 -230 960 -230 {lab=pb}
N 960 -230 960 -180 {lab=pb}
N 960 -180 1020 -180 {lab=pb}
N 1020 -200 1020 -180 {lab=pb}
N 1020 -180 1020 -130 {lab=pb}
N 940 -160 940 -100 {lab=iref}
N 940 -100 980 -100 {lab=iref}
N 1020 -70 1020 40 {lab=rw}
N 1020 40 1020 120 {lab=rw}
N 1020 180 1020 260 {lab=vss}
N 1020 -100 1030 -100 {lab=vss}
N 1030 -100 1030 -40 {lab=vss}
N 1720 -320 1720 -260 {lab=vdd}
N 1720 -230 1730 -230 {lab=vdd}
N 1730 -320 1730 -230 {lab=vdd}
N 1720 -200 1720 -160 {lab=vb_in}
N 1720 -160 1720 -130 {lab=vb_in}
N 1660 -160 1720 -160 {lab=vb_in}
N 1660 -160 1660 -100 {lab=vb_in}
N 1660 -100 1680 -100 {lab=vb_in}
N 1720 -70 1720 40 {lab=ri}
N 1720 40 1720 120 {lab=ri}
N 1720 180 1720 260 {lab=vss}
N 1720 -100 1730 -100 {lab=vss}
N 1730 -100 1730 -40 {lab=vss}
N 2420 -320 2420 -260 {lab=vdd}
N 2420 -230 2430 -230 {lab=vdd}
N 2430 -320 2430 -230 {lab=vdd}
N 2420 -200 2420 -160 {lab=vb_buf}
N 2420 -160 2420 -130 {lab=vb_buf}
N 2360 -160 2420 -160 {lab=vb_buf}
N 2360 -160 2360 -100 {lab=vb_buf}
N 2360 -100 2380 -100 {lab=vb_buf}
N 2420 -70 2420 40 {lab=ab}
N 2420 40 2420 120 {lab=ab}
N 2420 180 2420 260 {lab=vss}
N 2420 -100 2430 -100 {lab=vss}
N 2430 -100 2430 -40 {lab=vss}
N 3100 -320 3100 -260 {lab=vdd}
N 3100 -200 3100 -160 {lab=vb_cas}
N 3100 -160 3100 -130 {lab=vb_cas}
N 3100 140 3100 260 {lab=vss}
N 4000 -90 4000 120 {lab=vb_var}
N 4000 180 4000 260 {lab=vss}
C {ipin.sym} -360 -330 0 0 {name=p1 lab=iref}
C {opin.sym} -340 -300 0 0 {name=p2 lab=vb_in}
C {opin.sym} -340 -270 0 0 {name=p3 lab=vb_cas}
C {opin.sym} -340 -240 0 0 {name=p4 lab=vb_tail}
C {opin.sym} -340 -210 0 0 {name=p5 lab=vb_var}
C {opin.sym} -340 -180 0 0 {name=p6 lab=vb_buf}
C {iopin.sym} -340 -150 0 0 {name=p7 lab=vdd}
C {iopin.sym} -340 -120 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=MR
l=0.13u
w=3.2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 50 0 0 {name=SR
l=0.13u
w=3.2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rsil.sym} 320 150 0 0 {name=RR
w=0.5u
l=70u
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 140 -40 0 0 {name=RT
w=0.5u
l=2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -230 0 0 {name=MP
l=0.5u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=MW
l=0.13u
w=2.6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 1020 150 0 0 {name=RW
w=0.5u
l=2.8u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -230 0 0 {name=MPI
l=0.5u
w=2.2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -100 0 0 {name=MI
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 1720 150 0 0 {name=RI
w=2u
l=1u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -230 0 0 {name=MPB
l=0.5u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -100 0 0 {name=MB
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 2420 150 0 0 {name=RB
w=0.5u
l=3.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rhigh.sym} 3100 -230 0 0 {name=RC
w=0.5u
l=1u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 3100 -100 0 0 {name=CC
model=cap_cmim
w=25u
l=25u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 3100 110 0 0 {name=CI
model=cap_cmim
w=25u
l=25u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 4000 150 0 0 {name=CV
model=cap_cmim
w=25u
l=25u
m=1
spiceprefix=X
}
C {lab_pin.sym} 60 -320 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 260 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 60 -160 0 0 {name=l3 sig_type=std_logic lab=iref}
C {lab_pin.sym} 140 20 0 0 {name=l4 sig_type=std_logic lab=vb_tail}
C {lab_pin.sym} 320 -40 0 0 {name=l5 sig_type=std_logic lab=ar}
C {lab_pin.sym} 280 50 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 100 0 0 {name=l7 sig_type=std_logic lab=rr}
C {lab_pin.sym} 330 100 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 -180 0 0 {name=l9 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1020 40 0 0 {name=l10 sig_type=std_logic lab=rw}
C {lab_pin.sym} 1030 -40 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 -230 0 0 {name=l12 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1660 -160 0 0 {name=l13 sig_type=std_logic lab=vb_in}
C {lab_pin.sym} 1720 40 0 0 {name=l14 sig_type=std_logic lab=ri}
C {lab_pin.sym} 1730 -40 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 -230 0 0 {name=l16 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2360 -160 0 0 {name=l17 sig_type=std_logic lab=vb_buf}
C {lab_pin.sym} 2420 40 0 0 {name=l18 sig_type=std_logic lab=ab}
C {lab_pin.sym} 2430 -40 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3100 -160 0 0 {name=l20 sig_type=std_logic lab=vb_cas}
C {lab_pin.sym} 3100 -70 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3100 80 0 0 {name=l22 sig_type=std_logic lab=vb_in}
C {sg13g2_pr/rhigh.sym} 3500 -230 0 0 {name=RV1
w=0.5u
l=4u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -100 0 0 {name=MVN
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 20 0 0 {name=MVP
l=0.5u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} 3700 150 0 0 {name=RV2
w=0.5u
l=1.2u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 -100 0 0 {name=MON
l=0.5u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 20 0 0 {name=MOP
l=0.5u
w=32u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3500 -260 0 0 {name=lv0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3500 -200 0 0 {name=lv1 sig_type=std_logic lab=va}
C {lab_pin.sym} 3480 -100 0 0 {name=lv2 sig_type=std_logic lab=va}
C {lab_pin.sym} 3520 -130 0 1 {name=lv3 sig_type=std_logic lab=va}
C {lab_pin.sym} 3520 -70 0 1 {name=lv4 sig_type=std_logic lab=vm}
C {lab_pin.sym} 3520 -100 0 1 {name=lv5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3480 20 0 0 {name=lv6 sig_type=std_logic lab=vb}
C {lab_pin.sym} 3520 -10 0 1 {name=lv7 sig_type=std_logic lab=vm}
C {lab_pin.sym} 3520 50 0 1 {name=lv8 sig_type=std_logic lab=vb}
C {lab_pin.sym} 3520 20 0 1 {name=lv9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3700 120 0 0 {name=lv10 sig_type=std_logic lab=vb}
C {lab_pin.sym} 3700 180 0 0 {name=lv11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3880 -100 0 0 {name=lv12 sig_type=std_logic lab=va}
C {lab_pin.sym} 3920 -130 0 1 {name=lv13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3920 -70 0 1 {name=lv14 sig_type=std_logic lab=vb_var}
C {lab_pin.sym} 3920 -100 0 1 {name=lv15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3880 20 0 0 {name=lv16 sig_type=std_logic lab=vb}
C {lab_pin.sym} 3920 -10 0 1 {name=lv17 sig_type=std_logic lab=vb_var}
C {lab_pin.sym} 3920 50 0 1 {name=lv18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3920 20 0 1 {name=lv19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4000 -90 0 0 {name=lv20 sig_type=std_logic lab=vb_var}
T {VB_VAR FOLLOWER} 3450 -330 0 0 0.4 0.4 {}
T {sets the follower
current, about 12 uA} 3560 -250 0 0 0.2 0.2 {}
T {diodes that bias the
followers near vdd/2} 3560 -40 0 0 0.2 0.2 {}
T {sized with XRV1 for
0.6 V at vb_var} 3730 130 0 0 0.2 0.2 {}
T {complementary follower, 4x the diodes:
sinks the charge that the varactor gates
dump at power-up, so vb_var settles in 40 ns} 3960 -200 0 0 0.2 0.2 {}
T {WIRE LOADS} 0 380 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 500 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 470 0 0 {name=lw1a sig_type=std_logic lab=vb_tail}
C {lab_pin.sym} 0 530 0 0 {name=lw1b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 120 500 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 120 470 0 0 {name=lw2a sig_type=std_logic lab=vb_var}
C {lab_pin.sym} 120 530 0 0 {name=lw2b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 240 500 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 240 470 0 0 {name=lw3a sig_type=std_logic lab=vb_in}
C {lab_pin.sym} 240 530 0 0 {name=lw3b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 360 500 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 360 470 0 0 {name=lw4a sig_type=std_logic lab=vb_buf}
C {lab_pin.sym} 360 530 0 0 {name=lw4b sig_type=std_logic lab=vss}
T {estimated wire loads, 20f a net} 0 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 540 -230 0 0 {name=RBL
w=0.5u
l=40u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 540 -260 0 0 {name=l40 sig_type=std_logic lab=iref}
C {lab_pin.sym} 540 -200 0 0 {name=l41 sig_type=std_logic lab=vss}
T {bleeds Vgs/R off iref; the reference diode's current barely
moves with corner (75.3 to 75.5 uA in the review of the drawn
core), so the tails follow corners only through the
rsil-to-rppd ratio of the degeneration} 580 -250 0 0 0.2 0.2 {}
T {INPUT CURRENT CODE} 1600 400 0 0 0.3 0.3 {}
T {0.16 of the replica current a step, so the
trim holds the gain near 36.5 dB at each corner;
tt trims to code 1: 0.86 mA a side in the input
pair, 7.91 mA from the supply in all (9.50 mW)} 1600 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 560 0 0 {name=MPI0
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1720 530 0 1 {name=lMPI0s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 590 0 1 {name=lMPI0d sig_type=std_logic lab=pi0}
C {lab_pin.sym} 1680 560 0 0 {name=lMPI0g sig_type=std_logic lab=pb}
C {lab_pin.sym} 1720 560 0 1 {name=lMPI0b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 700 0 0 {name=SI0
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1720 670 0 1 {name=lSI0d sig_type=std_logic lab=pi0}
C {lab_pin.sym} 1720 730 0 1 {name=lSI0s sig_type=std_logic lab=vb_in}
C {lab_pin.sym} 1680 700 0 0 {name=lSI0g sig_type=std_logic lab=i0}
C {lab_pin.sym} 1720 700 0 1 {name=lSI0b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 560 0 0 {name=MPI1
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1970 530 0 1 {name=lMPI1s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1970 590 0 1 {name=lMPI1d sig_type=std_logic lab=pi1}
C {lab_pin.sym} 1930 560 0 0 {name=lMPI1g sig_type=std_logic lab=pb}
C {lab_pin.sym} 1970 560 0 1 {name=lMPI1b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 700 0 0 {name=SI1
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1970 670 0 1 {name=lSI1d sig_type=std_logic lab=pi1}
C {lab_pin.sym} 1970 730 0 1 {name=lSI1s sig_type=std_logic lab=vb_in}
C {lab_pin.sym} 1930 700 0 0 {name=lSI1g sig_type=std_logic lab=i1}
C {lab_pin.sym} 1970 700 0 1 {name=lSI1b sig_type=std_logic lab=vss}
T {bit switch, on at vdd with vb_in at its
source; 4 um in two fingers, because 1 um
starved the leg at slow (doc/design_failures.md);
MPI0 0.5 um and MPI1 1 um: binary steps of
0.16 of the code-2 current} 1740 760 0 0 0.2 0.2 {}
C {ipin.sym} -360 -90 0 0 {name=p9 lab=i0}
C {ipin.sym} -360 -60 0 0 {name=p10 lab=i1}
