v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {COARSE BANK} 60 -420 0 0 0.5 0.5 {}
T {BIT 0, NX 2} 140 -330 0 0 0.3 0.3 {}
T {BIT 1, NX 4} 790 -330 0 0 0.3 0.3 {}
T {BIT 2, NX 8} 1440 -330 0 0 0.3 0.3 {}
T {FINE TUNE} 2010 -420 0 0 0.5 0.5 {}
T {VTUNE, NX 3} 2090 -330 0 0 0.3 0.3 {}
T {Varactor pins in netlist order: gate 1 (left), well (top), gate 2 (right),
substrate (bottom). The pin names stored in the kit symbol (G2, bn, G1, NW)
do not follow this order, so connect by position.} 60 140 0 0 0.25 0.25 {}
T {360 fF, five times
the varactor} 500 -225 0 0 0.2 0.2 {}
T {coarse LSB,
about 60 MHz} 500 -110 0 0 0.2 0.2 {}
T {16.8 kohm at tt,
gate RC near 7 ns} 500 -15 0 0 0.2 0.2 {}
T {twice bit 0} 1150 -225 0 0 0.2 0.2 {}
T {twice bit 0} 1150 -110 0 0 0.2 0.2 {}
T {half of RG0,
same time constant} 1150 -15 0 0 0.2 0.2 {}
T {four times bit 0} 1800 -225 0 0 0.2 0.2 {}
T {four times bit 0} 1800 -110 0 0 0.2 0.2 {}
T {quarter of RG0,
same time constant} 1800 -15 0 0 0.2 0.2 {}
T {1.5 times bit 0} 2450 -225 0 0 0.2 0.2 {}
T {fine span near
90 MHz} 2450 -110 0 0 0.2 0.2 {}
T {2/3 of RG0,
same time constant} 2450 -15 0 0 0.2 0.2 {}
T {FIXED} 2660 -420 0 0 0.5 0.5 {}
T {25 fF each, 50 fF a side: puts
the band 5.15 to 5.35 GHz near the
middle of the drawn tank's tuning
range; one pair in a row above the
bank and one below it} 2740 -260 0 0 0.2 0.2 {}
N 80 -230 80 -260 {lab=tank_p}
N 320 -230 320 -260 {lab=tank_n}
N 80 -170 80 -100 {lab=g0p}
N 80 -100 160 -100 {lab=g0p}
N 80 -100 80 -30 {lab=g0p}
N 320 -170 320 -100 {lab=g0n}
N 240 -100 320 -100 {lab=g0n}
N 320 -100 320 -30 {lab=g0n}
N 200 -130 200 -250 {lab=c0}
N 200 -70 200 -40 {lab=vss}
N 80 30 80 60 {lab=vb_var}
N 320 30 320 60 {lab=vb_var}
N 730 -230 730 -260 {lab=tank_p}
N 970 -230 970 -260 {lab=tank_n}
N 730 -170 730 -100 {lab=g1p}
N 730 -100 810 -100 {lab=g1p}
N 730 -100 730 -30 {lab=g1p}
N 970 -170 970 -100 {lab=g1n}
N 890 -100 970 -100 {lab=g1n}
N 970 -100 970 -30 {lab=g1n}
N 850 -130 850 -250 {lab=c1}
N 850 -70 850 -40 {lab=vss}
N 730 30 730 60 {lab=vb_var}
N 970 30 970 60 {lab=vb_var}
N 1380 -230 1380 -260 {lab=tank_p}
N 1620 -230 1620 -260 {lab=tank_n}
N 1380 -170 1380 -100 {lab=g2p}
N 1380 -100 1460 -100 {lab=g2p}
N 1380 -100 1380 -30 {lab=g2p}
N 1620 -170 1620 -100 {lab=g2n}
N 1540 -100 1620 -100 {lab=g2n}
N 1620 -100 1620 -30 {lab=g2n}
N 1500 -130 1500 -250 {lab=c2}
N 1500 -70 1500 -40 {lab=vss}
N 1380 30 1380 60 {lab=vb_var}
N 1620 30 1620 60 {lab=vb_var}
N 2030 -230 2030 -260 {lab=tank_p}
N 2270 -230 2270 -260 {lab=tank_n}
N 2030 -170 2030 -100 {lab=gfp}
N 2030 -100 2110 -100 {lab=gfp}
N 2030 -100 2030 -30 {lab=gfp}
N 2270 -170 2270 -100 {lab=gfn}
N 2190 -100 2270 -100 {lab=gfn}
N 2270 -100 2270 -30 {lab=gfn}
N 2150 -130 2150 -250 {lab=vtune}
N 2150 -70 2150 -40 {lab=vss}
N 2030 30 2030 60 {lab=vb_var}
N 2270 30 2270 60 {lab=vb_var}
N 80 60 320 60 {lab=vb_var}
N 320 60 730 60 {lab=vb_var}
N 730 60 970 60 {lab=vb_var}
N 970 60 1380 60 {lab=vb_var}
N 1380 60 1620 60 {lab=vb_var}
N 1620 60 2030 60 {lab=vb_var}
N 2030 60 2270 60 {lab=vb_var}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=tank_p}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=tank_n}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=c0}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=c1}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=c2}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=vtune}
C {ipin.sym} -400 -60 0 0 {name=p7 lab=vb_var}
C {iopin.sym} -400 -20 0 0 {name=p8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 80 -200 0 0 {name=CC0P
model=cap_cmim
w=15.5e-6
l=15.5e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 320 -200 0 0 {name=CC0N
model=cap_cmim
w=15.5e-6
l=15.5e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_svaricap.sym} 200 -100 0 0 {name=V0
model=sg13_hv_svaricap
w=9.74u
l=0.8u
Nx=2
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} 80 0 0 0 {name=RG0P
w=0.5e-6
l=5.1e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rhigh.sym} 320 0 0 0 {name=RG0N
w=0.5e-6
l=5.1e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 730 -200 0 0 {name=CC1P
model=cap_cmim
w=21.9e-6
l=21.9e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 970 -200 0 0 {name=CC1N
model=cap_cmim
w=21.9e-6
l=21.9e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_svaricap.sym} 850 -100 0 0 {name=V1
model=sg13_hv_svaricap
w=9.74u
l=0.8u
Nx=4
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} 730 0 0 0 {name=RG1P
w=0.5e-6
l=2.55e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rhigh.sym} 970 0 0 0 {name=RG1N
w=0.5e-6
l=2.55e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 1380 -200 0 0 {name=CC2P
model=cap_cmim
w=31e-6
l=31e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1620 -200 0 0 {name=CC2N
model=cap_cmim
w=31e-6
l=31e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_svaricap.sym} 1500 -100 0 0 {name=V2
model=sg13_hv_svaricap
w=9.74u
l=0.8u
Nx=8
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} 1380 0 0 0 {name=RG2P
w=0.5e-6
l=1.27e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rhigh.sym} 1620 0 0 0 {name=RG2N
w=0.5e-6
l=1.27e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 2030 -200 0 0 {name=CCFP
model=cap_cmim
w=19e-6
l=19e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 2270 -200 0 0 {name=CCFN
model=cap_cmim
w=19e-6
l=19e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_svaricap.sym} 2150 -100 0 0 {name=VF
model=sg13_hv_svaricap
w=9.74u
l=0.8u
Nx=3
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} 2030 0 0 0 {name=RGFP
w=0.5e-6
l=3.4e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rhigh.sym} 2270 0 0 0 {name=RGFN
w=0.5e-6
l=3.4e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 80 -260 0 0 {name=l1 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 320 -260 0 1 {name=l2 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 80 -100 0 0 {name=l3 sig_type=std_logic lab=g0p}
C {lab_pin.sym} 320 -100 0 1 {name=l4 sig_type=std_logic lab=g0n}
C {lab_pin.sym} 200 -250 0 0 {name=l5 sig_type=std_logic lab=c0}
C {lab_pin.sym} 200 -40 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 730 -260 0 0 {name=l7 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 970 -260 0 1 {name=l8 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 730 -100 0 0 {name=l9 sig_type=std_logic lab=g1p}
C {lab_pin.sym} 970 -100 0 1 {name=l10 sig_type=std_logic lab=g1n}
C {lab_pin.sym} 850 -250 0 0 {name=l11 sig_type=std_logic lab=c1}
C {lab_pin.sym} 850 -40 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 -260 0 0 {name=l13 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 1620 -260 0 1 {name=l14 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 1380 -100 0 0 {name=l15 sig_type=std_logic lab=g2p}
C {lab_pin.sym} 1620 -100 0 1 {name=l16 sig_type=std_logic lab=g2n}
C {lab_pin.sym} 1500 -250 0 0 {name=l17 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1500 -40 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2030 -260 0 0 {name=l19 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 2270 -260 0 1 {name=l20 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 2030 -100 0 0 {name=l21 sig_type=std_logic lab=gfp}
C {lab_pin.sym} 2270 -100 0 1 {name=l22 sig_type=std_logic lab=gfn}
C {lab_pin.sym} 2150 -250 0 0 {name=l23 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 2150 -40 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 60 0 0 {name=l25 sig_type=std_logic lab=vb_var}
C {lab_pin.sym} 2270 60 0 1 {name=l26 sig_type=std_logic lab=vb_var}
N 2680 -230 2680 -260 {lab=tank_p}
N 2680 -170 2680 -140 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2680 -200 0 0 {name=CXP1
model=cap_cmim
w=4.03e-6
l=4.03e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 2680 -260 0 0 {name=l90 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 2680 -140 0 0 {name=l91 sig_type=std_logic lab=vss}
N 2800 -230 2800 -260 {lab=tank_p}
N 2800 -170 2800 -140 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2800 -200 0 0 {name=CXP2
model=cap_cmim
w=4.03e-6
l=4.03e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 2800 -260 0 0 {name=l92 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 2800 -140 0 0 {name=l93 sig_type=std_logic lab=vss}
N 3040 -230 3040 -260 {lab=tank_n}
N 3040 -170 3040 -140 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3040 -200 0 0 {name=CXN1
model=cap_cmim
w=4.03e-6
l=4.03e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 3040 -260 0 1 {name=l94 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 3040 -140 0 1 {name=l95 sig_type=std_logic lab=vss}
N 3160 -230 3160 -260 {lab=tank_n}
N 3160 -170 3160 -140 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3160 -200 0 0 {name=CXN2
model=cap_cmim
w=4.03e-6
l=4.03e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 3160 -260 0 1 {name=l96 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 3160 -140 0 1 {name=l97 sig_type=std_logic lab=vss}
