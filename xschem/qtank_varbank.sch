v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VARACTOR BANK OF UNIT CELLS} 60 -560 0 0 0.5 0.5 {}
T {Every unit is one varactor, its two coupling caps and its two gate resistors, so each bit is
a whole number of like units. The layout places the units in an array, each group
common-centroid, with dummy units shorted to vss at the ends of the rows; LVS drops them.} 60 -500 0 0 0.25 0.25 {}
T {Varactor pins in netlist order: gate 1 (left), well (top), gate 2 (right),
substrate (bottom). The pin names stored in the kit symbol (G2, bn, G1, NW)
do not follow this order, so connect by position.} 60 2260 0 0 0.25 0.25 {}
T {BIT 0: 2 UNITS ON C0} 60 -400 0 0 0.4 0.4 {}
N 80 -230 80 -260 {lab=tank_p}
N 320 -230 320 -260 {lab=tank_n}
N 80 -170 80 -100 {lab=g00p}
N 80 -100 160 -100 {lab=g00p}
N 80 -100 80 -30 {lab=g00p}
N 320 -170 320 -100 {lab=g00n}
N 240 -100 320 -100 {lab=g00n}
N 320 -100 320 -30 {lab=g00n}
N 200 -130 200 -250 {lab=c0}
N 200 -70 200 -40 {lab=vss}
N 80 30 80 60 {lab=vb_var}
N 320 30 320 60 {lab=vb_var}
C {sg13g2_pr/cap_cmim.sym} 80 -200 0 0 {name=CC00P
model=cap_cmim
w=10.0e-6
l=10.0e-6
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 320 -200 0 0 {name=CC00N
model=cap_cmim
w=10.0e-6
l=10.0e-6
spiceprefix=X
}
C {sg13g2_pr/sg13_svaricap.sym} 200 -100 0 0 {name=V00
model=sg13_hv_svaricap
w=8.1u
l=0.8u
Nx=1
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} 80 0 0 0 {name=RG00P
w=0.5e-6
l=10.2e-6
model=rhigh
body=vss
spiceprefix=X
b=0
}
C {sg13g2_pr/rhigh.sym} 320 0 0 0 {name=RG00N
w=0.5e-6
l=10.2e-6
model=rhigh
body=vss
spiceprefix=X
b=0
}
C {lab_pin.sym} 80 -260 0 0 {name=l1 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 320 -260 0 1 {name=l2 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 80 -100 0 0 {name=l3 sig_type=std_logic lab=g00p}
C {lab_pin.sym} 320 -100 0 1 {name=l4 sig_type=std_logic lab=g00n}
C {lab_pin.sym} 200 -250 0 0 {name=l5 sig_type=std_logic lab=c0}
C {lab_pin.sym} 200 -40 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 60 0 0 {name=l7 sig_type=std_logic lab=vb_var}
C {lab_pin.sym} 320 60 0 1 {name=l8 sig_type=std_logic lab=vb_var}
N 440 -230 440 -260 {lab=tank_p}
N 680 -230 680 -260 {lab=tank_n}
N 440 -170 440 -100 {lab=g01p}
N 440 -100 520 -100 {lab=g01p}
N 440 -100 440 -30 {lab=g01p}
N 680 -170 680 -100 {lab=g01n}
N 600 -100 680 -100 {lab=g01n}
N 680 -100 680 -30 {lab=g01n}
N 560 -130 560 -250 {lab=c0}
N 560 -70 560 -40 {lab=vss}
N 440 30 440 60 {lab=vb_var}
N 680 30 680 60 {lab=vb_var}
C {sg13g2_pr/cap_cmim.sym} 440 -200 0 0 {name=CC01P
model=cap_cmim
w=10.0e-6
l=10.0e-6
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 680 -200 0 0 {name=CC01N
model=cap_cmim
w=10.0e-6
l=10.0e-6
spiceprefix=X
}
C {sg13g2_pr/sg13_svaricap.sym} 560 -100 0 0 {name=V01
model=sg13_hv_svaricap
w=8.1u
l=0.8u
Nx=1
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} 440 0 0 0 {name=RG01P
w=0.5e-6
l=10.2e-6
model=rhigh
body=vss
spiceprefix=X
b=0
}
C {sg13g2_pr/rhigh.sym} 680 0 0 0 {name=RG01N
w=0.5e-6
l=10.2e-6
model=rhigh
body=vss
spiceprefix=X
b=0
}
C {lab_pin.sym} 440 -260 0 0 {name=l9 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 680 -260 0 1 {name=l10 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 440 -100 0 0 {name=l11 sig_type=std_logic lab=g01p}
C {lab_pin.sym} 680 -100 0 1 {name=l12 sig_type=std_logic lab=g01n}
C {lab_pin.sym} 560 -250 0 0 {name=l13 sig_type=std_logic lab=c0}
C {lab_pin.sym} 560 -40 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 60 0 0 {name=l15 sig_type=std_logic lab=vb_var}
C {lab_pin.sym} 680 60 0 1 {name=l16 sig_type=std_logic lab=vb_var}
T {BIT 1: 4 UNITS ON C1} 60 160 0 0 0.4 0.4 {}
N 80 330 80 300 {lab=tank_p}
N 320 330 320 300 {lab=tank_n}
N 80 390 80 460 {lab=g10p}
N 80 460 160 460 {lab=g10p}
N 80 460 80 530 {lab=g10p}
N 320 390 320 460 {lab=g10n}
N 240 460 320 460 {lab=g10n}
N 320 460 320 530 {lab=g10n}
N 200 430 200 310 {lab=c1}
N 200 490 200 520 {lab=vss}
N 80 590 80 620 {lab=vb_var}
N 320 590 320 620 {lab=vb_var}
C {sg13g2_pr/cap_cmim.sym} 80 360 0 0 {name=CC10P
model=cap_cmim
w=10.0e-6
l=10.0e-6
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 320 360 0 0 {name=CC10N
model=cap_cmim
w=10.0e-6
l=10.0e-6
spiceprefix=X
}
C {sg13g2_pr/sg13_svaricap.sym} 200 460 0 0 {name=V10
model=sg13_hv_svaricap
w=8.1u
l=0.8u
Nx=1
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} 80 560 0 0 {name=RG10P
w=0.5e-6
l=10.2e-6
model=rhigh
body=vss
spiceprefix=X
b=0
}
C {sg13g2_pr/rhigh.sym} 320 560 0 0 {name=RG10N
w=0.5e-6
l=10.2e-6
model=rhigh
body=vss
spiceprefix=X
b=0
}
C {lab_pin.sym} 80 300 0 0 {name=l17 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 320 300 0 1 {name=l18 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 80 460 0 0 {name=l19 sig_type=std_logic lab=g10p}
C {lab_pin.sym} 320 460 0 1 {name=l20 sig_type=std_logic lab=g10n}
C {lab_pin.sym} 200 310 0 0 {name=l21 sig_type=std_logic lab=c1}
C {lab_pin.sym} 200 520 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 620 0 0 {name=l23 sig_type=std_logic lab=vb_var}
C {lab_pin.sym} 320 620 0 1 {name=l24 sig_type=std_logic lab=vb_var}
N 440 330 440 300 {lab=tank_p}
N 680 330 680 300 {lab=tank_n}
N 440 390 440 460 {lab=g11p}
N 440 460 520 460 {lab=g11p}
N 440 460 440 530 {lab=g11p}
N 680 390 680 460 {lab=g11n}
N 600 460 680 460 {lab=g11n}
N 680 460 680 530 {lab=g11n}
N 560 430 560 310 {lab=c1}
N 560 490 560 520 {lab=vss}
N 440 590 440 620 {lab=vb_var}
N 680 590 680 620 {lab=vb_var}
C {sg13g2_pr/cap_cmim.sym} 440 360 0 0 {name=CC11P
model=cap_cmim
w=10.0e-6
l=10.0e-6
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 680 360 0 0 {name=CC11N
model=cap_cmim
w=10.0e-6
l=10.0e-6
spiceprefix=X
}
C {sg13g2_pr/sg13_svaricap.sym} 560 460 0 0 {name=V11
model=sg13_hv_svaricap
w=8.1u
l=0.8u
Nx=1
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} 440 560 0 0 {name=RG11P
w=0.5e-6
l=10.2e-6
model=rhigh
body=vss
spiceprefix=X
b=0
}
C {sg13g2_pr/rhigh.sym} 680 560 0 0 {name=RG11N
w=0.5e-6
l=10.2e-6
model=rhigh
body=vss
spiceprefix=X
b=0
}
C {lab_pin.sym} 440 300 0 0 {name=l25 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 680 300 0 1 {name=l26 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 440 460 0 0 {name=l27 sig_type=std_logic lab=g11p}
C {lab_pin.sym} 680 460 0 1 {name=l28 sig_type=std_logic lab=g11n}
C {lab_pin.sym} 560 310 0 0 {name=l29 sig_type=std_logic lab=c1}
C {lab_pin.sym} 560 520 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 620 0 0 {name=l31 sig_type=std_logic lab=vb_var}
C {lab_pin.sym} 680 620 0 1 {name=l32 sig_type=std_logic lab=vb_var}
N 800 330 800 300 {lab=tank_p}
N 1040 330 1040 300 {lab=tank_n}
N 800 390 800 460 {lab=g12p}
N 800 460 880 460 {lab=g12p}
N 800 460 800 530 {lab=g12p}
N 1040 390 1040 460 {lab=g12n}
N 960 460 1040 460 {lab=g12n}
N 1040 460 1040 530 {lab=g12n}
N 920 430 920 310 {lab=c1}
N 920 490 920 520 {lab=vss}
N 800 590 800 620 {lab=vb_var}
N 1040 590 1040 620 {lab=vb_var}
C {sg13g2_pr/cap_cmim.sym} 800 360 0 0 {name=CC12P
model=cap_cmim
w=10.0e-6
l=10.0e-6
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1040 360 0 0 {name=CC12N
model=cap_cmim
w=10.0e-6
l=10.0e-6
spiceprefix=X
}
C {sg13g2_pr/sg13_svaricap.sym} 920 460 0 0 {name=V12
model=sg13_hv_svaricap
w=8.1u
l=0.8u
Nx=1
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} 800 560 0 0 {name=RG12P
w=0.5e-6
l=10.2e-6
model=rhigh
body=vss
spiceprefix=X
b=0
}
C {sg13g2_pr/rhigh.sym} 1040 560 0 0 {name=RG12N
w=0.5e-6
l=10.2e-6
model=rhigh
body=vss
spiceprefix=X
b=0
}
C {lab_pin.sym} 800 300 0 0 {name=l33 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 1040 300 0 1 {name=l34 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 800 460 0 0 {name=l35 sig_type=std_logic lab=g12p}
C {lab_pin.sym} 1040 460 0 1 {name=l36 sig_type=std_logic lab=g12n}
C {lab_pin.sym} 920 310 0 0 {name=l37 sig_type=std_logic lab=c1}
C {lab_pin.sym} 920 520 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 620 0 0 {name=l39 sig_type=std_logic lab=vb_var}
C {lab_pin.sym} 1040 620 0 1 {name=l40 sig_type=std_logic lab=vb_var}
N 1160 330 1160 300 {lab=tank_p}
N 1400 330 1400 300 {lab=tank_n}
N 1160 390 1160 460 {lab=g13p}
N 1160 460 1240 460 {lab=g13p}
N 1160 460 1160 530 {lab=g13p}
N 1400 390 1400 460 {lab=g13n}
N 1320 460 1400 460 {lab=g13n}
N 1400 460 1400 530 {lab=g13n}
N 1280 430 1280 310 {lab=c1}
N 1280 490 1280 520 {lab=vss}
N 1160 590 1160 620 {lab=vb_var}
N 1400 590 1400 620 {lab=vb_var}
C {sg13g2_pr/cap_cmim.sym} 1160 360 0 0 {name=CC13P
model=cap_cmim
w=10.0e-6
l=10.0e-6
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1400 360 0 0 {name=CC13N
model=cap_cmim
w=10.0e-6
l=10.0e-6
spiceprefix=X
}
C {sg13g2_pr/sg13_svaricap.sym} 1280 460 0 0 {name=V13
model=sg13_hv_svaricap
w=8.1u
l=0.8u
Nx=1
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} 1160 560 0 0 {name=RG13P
w=0.5e-6
l=10.2e-6
model=rhigh
body=vss
spiceprefix=X
b=0
}
C {sg13g2_pr/rhigh.sym} 1400 560 0 0 {name=RG13N
w=0.5e-6
l=10.2e-6
model=rhigh
body=vss
spiceprefix=X
b=0
}
C {lab_pin.sym} 1160 300 0 0 {name=l41 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 1400 300 0 1 {name=l42 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 1160 460 0 0 {name=l43 sig_type=std_logic lab=g13p}
C {lab_pin.sym} 1400 460 0 1 {name=l44 sig_type=std_logic lab=g13n}
C {lab_pin.sym} 1280 310 0 0 {name=l45 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1280 520 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 620 0 0 {name=l47 sig_type=std_logic lab=vb_var}
C {lab_pin.sym} 1400 620 0 1 {name=l48 sig_type=std_logic lab=vb_var}
T {BIT 2: 8 UNITS ON C2} 60 720 0 0 0.4 0.4 {}
N 80 890 80 860 {lab=tank_p}
N 320 890 320 860 {lab=tank_n}
N 80 950 80 1020 {lab=g20p}
N 80 1020 160 1020 {lab=g20p}
N 80 1020 80 1090 {lab=g20p}
N 320 950 320 1020 {lab=g20n}
N 240 1020 320 1020 {lab=g20n}
N 320 1020 320 1090 {lab=g20n}
N 200 990 200 870 {lab=c2}
N 200 1050 200 1080 {lab=vss}
N 80 1150 80 1180 {lab=vb_var}
N 320 1150 320 1180 {lab=vb_var}
C {sg13g2_pr/cap_cmim.sym} 80 920 0 0 {name=CC20P
model=cap_cmim
w=10.0e-6
l=10.0e-6
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 320 920 0 0 {name=CC20N
model=cap_cmim
w=10.0e-6
l=10.0e-6
spiceprefix=X
}
C {sg13g2_pr/sg13_svaricap.sym} 200 1020 0 0 {name=V20
model=sg13_hv_svaricap
w=8.1u
l=0.8u
Nx=1
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} 80 1120 0 0 {name=RG20P
w=0.5e-6
l=10.2e-6
model=rhigh
body=vss
spiceprefix=X
b=0
}
C {sg13g2_pr/rhigh.sym} 320 1120 0 0 {name=RG20N
w=0.5e-6
l=10.2e-6
model=rhigh
body=vss
spiceprefix=X
b=0
}
C {lab_pin.sym} 80 860 0 0 {name=l49 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 320 860 0 1 {name=l50 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 80 1020 0 0 {name=l51 sig_type=std_logic lab=g20p}
C {lab_pin.sym} 320 1020 0 1 {name=l52 sig_type=std_logic lab=g20n}
C {lab_pin.sym} 200 870 0 0 {name=l53 sig_type=std_logic lab=c2}
C {lab_pin.sym} 200 1080 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 1180 0 0 {name=l55 sig_type=std_logic lab=vb_var}
C {lab_pin.sym} 320 1180 0 1 {name=l56 sig_type=std_logic lab=vb_var}
N 440 890 440 860 {lab=tank_p}
N 680 890 680 860 {lab=tank_n}
N 440 950 440 1020 {lab=g21p}
N 440 1020 520 1020 {lab=g21p}
N 440 1020 440 1090 {lab=g21p}
N 680 950 680 1020 {lab=g21n}
N 600 1020 680 1020 {lab=g21n}
N 680 1020 680 1090 {lab=g21n}
N 560 990 560 870 {lab=c2}
N 560 1050 560 1080 {lab=vss}
N 440 1150 440 1180 {lab=vb_var}
N 680 1150 680 1180 {lab=vb_var}
C {sg13g2_pr/cap_cmim.sym} 440 920 0 0 {name=CC21P
model=cap_cmim
w=10.0e-6
l=10.0e-6
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 680 920 0 0 {name=CC21N
model=cap_cmim
w=10.0e-6
l=10.0e-6
spiceprefix=X
}
C {sg13g2_pr/sg13_svaricap.sym} 560 1020 0 0 {name=V21
model=sg13_hv_svaricap
w=8.1u
l=0.8u
Nx=1
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} 440 1120 0 0 {name=RG21P
w=0.5e-6
l=10.2e-6
model=rhigh
body=vss
spiceprefix=X
b=0
}
C {sg13g2_pr/rhigh.sym} 680 1120 0 0 {name=RG21N
w=0.5e-6
l=10.2e-6
model=rhigh
body=vss
spiceprefix=X
b=0
}
C {lab_pin.sym} 440 860 0 0 {name=l57 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 680 860 0 1 {name=l58 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 440 1020 0 0 {name=l59 sig_type=std_logic lab=g21p}
C {lab_pin.sym} 680 1020 0 1 {name=l60 sig_type=std_logic lab=g21n}
C {lab_pin.sym} 560 870 0 0 {name=l61 sig_type=std_logic lab=c2}
C {lab_pin.sym} 560 1080 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1180 0 0 {name=l63 sig_type=std_logic lab=vb_var}
C {lab_pin.sym} 680 1180 0 1 {name=l64 sig_type=std_logic lab=vb_var}
N 800 890 800 860 {lab=tank_p}
N 1040 890 1040 860 {lab=tank_n}
N 800 950 800 1020 {lab=g22p}
N 800 1020 880 1020 {lab=g22p}
N 800 1020 800 1090 {lab=g22p}
N 1040 950 1040 1020 {lab=g22n}
N 960 1020 1040 1020 {lab=g22n}
N 1040 1020 1040 1090 {lab=g22n}
N 920 990 920 870 {lab=c2}
N 920 1050 920 1080 {lab=vss}
N 800 1150 800 1180 {lab=vb_var}
N 1040 1150 1040 1180 {lab=vb_var}
C {sg13g2_pr/cap_cmim.sym} 800 920 0 0 {name=CC22P
model=cap_cmim
w=10.0e-6
l=10.0e-6
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1040 920 0 0 {name=CC22N
model=cap_cmim
w=10.0e-6
l=10.0e-6
spiceprefix=X
}
C {sg13g2_pr/sg13_svaricap.sym} 920 1020 0 0 {name=V22
model=sg13_hv_svaricap
w=8.1u
l=0.8u
Nx=1
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} 800 1120 0 0 {name=RG22P
w=0.5e-6
l=10.2e-6
model=rhigh
body=vss
spiceprefix=X
b=0
}
C {sg13g2_pr/rhigh.sym} 1040 1120 0 0 {name=RG22N
w=0.5e-6
l=10.2e-6
model=rhigh
body=vss
spiceprefix=X
b=0
}
C {lab_pin.sym} 800 860 0 0 {name=l65 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 1040 860 0 1 {name=l66 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 800 1020 0 0 {name=l67 sig_type=std_logic lab=g22p}
C {lab_pin.sym} 1040 1020 0 1 {name=l68 sig_type=std_logic lab=g22n}
C {lab_pin.sym} 920 870 0 0 {name=l69 sig_type=std_logic lab=c2}
C {lab_pin.sym} 920 1080 0 1 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 1180 0 0 {name=l71 sig_type=std_logic lab=vb_var}
C {lab_pin.sym} 1040 1180 0 1 {name=l72 sig_type=std_logic lab=vb_var}
N 1160 890 1160 860 {lab=tank_p}
N 1400 890 1400 860 {lab=tank_n}
N 1160 950 1160 1020 {lab=g23p}
N 1160 1020 1240 1020 {lab=g23p}
N 1160 1020 1160 1090 {lab=g23p}
N 1400 950 1400 1020 {lab=g23n}
N 1320 1020 1400 1020 {lab=g23n}
N 1400 1020 1400 1090 {lab=g23n}
N 1280 990 1280 870 {lab=c2}
N 1280 1050 1280 1080 {lab=vss}
N 1160 1150 1160 1180 {lab=vb_var}
N 1400 1150 1400 1180 {lab=vb_var}
C {sg13g2_pr/cap_cmim.sym} 1160 920 0 0 {name=CC23P
model=cap_cmim
w=10.0e-6
l=10.0e-6
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1400 920 0 0 {name=CC23N
model=cap_cmim
w=10.0e-6
l=10.0e-6
spiceprefix=X
}
C {sg13g2_pr/sg13_svaricap.sym} 1280 1020 0 0 {name=V23
model=sg13_hv_svaricap
w=8.1u
l=0.8u
Nx=1
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} 1160 1120 0 0 {name=RG23P
w=0.5e-6
l=10.2e-6
model=rhigh
body=vss
spiceprefix=X
b=0
}
C {sg13g2_pr/rhigh.sym} 1400 1120 0 0 {name=RG23N
w=0.5e-6
l=10.2e-6
model=rhigh
body=vss
spiceprefix=X
b=0
}
C {lab_pin.sym} 1160 860 0 0 {name=l73 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 1400 860 0 1 {name=l74 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 1160 1020 0 0 {name=l75 sig_type=std_logic lab=g23p}
C {lab_pin.sym} 1400 1020 0 1 {name=l76 sig_type=std_logic lab=g23n}
C {lab_pin.sym} 1280 870 0 0 {name=l77 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1280 1080 0 1 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 1180 0 0 {name=l79 sig_type=std_logic lab=vb_var}
C {lab_pin.sym} 1400 1180 0 1 {name=l80 sig_type=std_logic lab=vb_var}
N 1520 890 1520 860 {lab=tank_p}
N 1760 890 1760 860 {lab=tank_n}
N 1520 950 1520 1020 {lab=g24p}
N 1520 1020 1600 1020 {lab=g24p}
N 1520 1020 1520 1090 {lab=g24p}
N 1760 950 1760 1020 {lab=g24n}
N 1680 1020 1760 1020 {lab=g24n}
N 1760 1020 1760 1090 {lab=g24n}
N 1640 990 1640 870 {lab=c2}
N 1640 1050 1640 1080 {lab=vss}
N 1520 1150 1520 1180 {lab=vb_var}
N 1760 1150 1760 1180 {lab=vb_var}
C {sg13g2_pr/cap_cmim.sym} 1520 920 0 0 {name=CC24P
model=cap_cmim
w=10.0e-6
l=10.0e-6
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1760 920 0 0 {name=CC24N
model=cap_cmim
w=10.0e-6
l=10.0e-6
spiceprefix=X
}
C {sg13g2_pr/sg13_svaricap.sym} 1640 1020 0 0 {name=V24
model=sg13_hv_svaricap
w=8.1u
l=0.8u
Nx=1
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} 1520 1120 0 0 {name=RG24P
w=0.5e-6
l=10.2e-6
model=rhigh
body=vss
spiceprefix=X
b=0
}
C {sg13g2_pr/rhigh.sym} 1760 1120 0 0 {name=RG24N
w=0.5e-6
l=10.2e-6
model=rhigh
body=vss
spiceprefix=X
b=0
}
C {lab_pin.sym} 1520 860 0 0 {name=l81 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 1760 860 0 1 {name=l82 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 1520 1020 0 0 {name=l83 sig_type=std_logic lab=g24p}
C {lab_pin.sym} 1760 1020 0 1 {name=l84 sig_type=std_logic lab=g24n}
C {lab_pin.sym} 1640 870 0 0 {name=l85 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1640 1080 0 1 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1180 0 0 {name=l87 sig_type=std_logic lab=vb_var}
C {lab_pin.sym} 1760 1180 0 1 {name=l88 sig_type=std_logic lab=vb_var}
N 1880 890 1880 860 {lab=tank_p}
N 2120 890 2120 860 {lab=tank_n}
N 1880 950 1880 1020 {lab=g25p}
N 1880 1020 1960 1020 {lab=g25p}
N 1880 1020 1880 1090 {lab=g25p}
N 2120 950 2120 1020 {lab=g25n}
N 2040 1020 2120 1020 {lab=g25n}
N 2120 1020 2120 1090 {lab=g25n}
N 2000 990 2000 870 {lab=c2}
N 2000 1050 2000 1080 {lab=vss}
N 1880 1150 1880 1180 {lab=vb_var}
N 2120 1150 2120 1180 {lab=vb_var}
C {sg13g2_pr/cap_cmim.sym} 1880 920 0 0 {name=CC25P
model=cap_cmim
w=10.0e-6
l=10.0e-6
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 2120 920 0 0 {name=CC25N
model=cap_cmim
w=10.0e-6
l=10.0e-6
spiceprefix=X
}
C {sg13g2_pr/sg13_svaricap.sym} 2000 1020 0 0 {name=V25
model=sg13_hv_svaricap
w=8.1u
l=0.8u
Nx=1
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} 1880 1120 0 0 {name=RG25P
w=0.5e-6
l=10.2e-6
model=rhigh
body=vss
spiceprefix=X
b=0
}
C {sg13g2_pr/rhigh.sym} 2120 1120 0 0 {name=RG25N
w=0.5e-6
l=10.2e-6
model=rhigh
body=vss
spiceprefix=X
b=0
}
C {lab_pin.sym} 1880 860 0 0 {name=l89 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 2120 860 0 1 {name=l137 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 1880 1020 0 0 {name=l138 sig_type=std_logic lab=g25p}
C {lab_pin.sym} 2120 1020 0 1 {name=l139 sig_type=std_logic lab=g25n}
C {lab_pin.sym} 2000 870 0 0 {name=l140 sig_type=std_logic lab=c2}
C {lab_pin.sym} 2000 1080 0 1 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 1180 0 0 {name=l142 sig_type=std_logic lab=vb_var}
C {lab_pin.sym} 2120 1180 0 1 {name=l143 sig_type=std_logic lab=vb_var}
N 2240 890 2240 860 {lab=tank_p}
N 2480 890 2480 860 {lab=tank_n}
N 2240 950 2240 1020 {lab=g26p}
N 2240 1020 2320 1020 {lab=g26p}
N 2240 1020 2240 1090 {lab=g26p}
N 2480 950 2480 1020 {lab=g26n}
N 2400 1020 2480 1020 {lab=g26n}
N 2480 1020 2480 1090 {lab=g26n}
N 2360 990 2360 870 {lab=c2}
N 2360 1050 2360 1080 {lab=vss}
N 2240 1150 2240 1180 {lab=vb_var}
N 2480 1150 2480 1180 {lab=vb_var}
C {sg13g2_pr/cap_cmim.sym} 2240 920 0 0 {name=CC26P
model=cap_cmim
w=10.0e-6
l=10.0e-6
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 2480 920 0 0 {name=CC26N
model=cap_cmim
w=10.0e-6
l=10.0e-6
spiceprefix=X
}
C {sg13g2_pr/sg13_svaricap.sym} 2360 1020 0 0 {name=V26
model=sg13_hv_svaricap
w=8.1u
l=0.8u
Nx=1
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} 2240 1120 0 0 {name=RG26P
w=0.5e-6
l=10.2e-6
model=rhigh
body=vss
spiceprefix=X
b=0
}
C {sg13g2_pr/rhigh.sym} 2480 1120 0 0 {name=RG26N
w=0.5e-6
l=10.2e-6
model=rhigh
body=vss
spiceprefix=X
b=0
}
C {lab_pin.sym} 2240 860 0 0 {name=l144 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 2480 860 0 1 {name=l98 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 2240 1020 0 0 {name=l99 sig_type=std_logic lab=g26p}
C {lab_pin.sym} 2480 1020 0 1 {name=l100 sig_type=std_logic lab=g26n}
C {lab_pin.sym} 2360 870 0 0 {name=l101 sig_type=std_logic lab=c2}
C {lab_pin.sym} 2360 1080 0 1 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2240 1180 0 0 {name=l103 sig_type=std_logic lab=vb_var}
C {lab_pin.sym} 2480 1180 0 1 {name=l104 sig_type=std_logic lab=vb_var}
N 2600 890 2600 860 {lab=tank_p}
N 2840 890 2840 860 {lab=tank_n}
N 2600 950 2600 1020 {lab=g27p}
N 2600 1020 2680 1020 {lab=g27p}
N 2600 1020 2600 1090 {lab=g27p}
N 2840 950 2840 1020 {lab=g27n}
N 2760 1020 2840 1020 {lab=g27n}
N 2840 1020 2840 1090 {lab=g27n}
N 2720 990 2720 870 {lab=c2}
N 2720 1050 2720 1080 {lab=vss}
N 2600 1150 2600 1180 {lab=vb_var}
N 2840 1150 2840 1180 {lab=vb_var}
C {sg13g2_pr/cap_cmim.sym} 2600 920 0 0 {name=CC27P
model=cap_cmim
w=10.0e-6
l=10.0e-6
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 2840 920 0 0 {name=CC27N
model=cap_cmim
w=10.0e-6
l=10.0e-6
spiceprefix=X
}
C {sg13g2_pr/sg13_svaricap.sym} 2720 1020 0 0 {name=V27
model=sg13_hv_svaricap
w=8.1u
l=0.8u
Nx=1
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} 2600 1120 0 0 {name=RG27P
w=0.5e-6
l=10.2e-6
model=rhigh
body=vss
spiceprefix=X
b=0
}
C {sg13g2_pr/rhigh.sym} 2840 1120 0 0 {name=RG27N
w=0.5e-6
l=10.2e-6
model=rhigh
body=vss
spiceprefix=X
b=0
}
C {lab_pin.sym} 2600 860 0 0 {name=l105 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 2840 860 0 1 {name=l106 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 2600 1020 0 0 {name=l107 sig_type=std_logic lab=g27p}
C {lab_pin.sym} 2840 1020 0 1 {name=l108 sig_type=std_logic lab=g27n}
C {lab_pin.sym} 2720 870 0 0 {name=l109 sig_type=std_logic lab=c2}
C {lab_pin.sym} 2720 1080 0 1 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2600 1180 0 0 {name=l111 sig_type=std_logic lab=vb_var}
C {lab_pin.sym} 2840 1180 0 1 {name=l112 sig_type=std_logic lab=vb_var}
T {FINE TUNE: 3 UNITS ON VTUNE} 60 1280 0 0 0.4 0.4 {}
N 80 1450 80 1420 {lab=tank_p}
N 320 1450 320 1420 {lab=tank_n}
N 80 1510 80 1580 {lab=gf0p}
N 80 1580 160 1580 {lab=gf0p}
N 80 1580 80 1650 {lab=gf0p}
N 320 1510 320 1580 {lab=gf0n}
N 240 1580 320 1580 {lab=gf0n}
N 320 1580 320 1650 {lab=gf0n}
N 200 1550 200 1430 {lab=vtune}
N 200 1610 200 1640 {lab=vss}
N 80 1710 80 1740 {lab=vb_var}
N 320 1710 320 1740 {lab=vb_var}
C {sg13g2_pr/cap_cmim.sym} 80 1480 0 0 {name=CCF0P
model=cap_cmim
w=10.0e-6
l=10.0e-6
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 320 1480 0 0 {name=CCF0N
model=cap_cmim
w=10.0e-6
l=10.0e-6
spiceprefix=X
}
C {sg13g2_pr/sg13_svaricap.sym} 200 1580 0 0 {name=VF0
model=sg13_hv_svaricap
w=8.1u
l=0.8u
Nx=1
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} 80 1680 0 0 {name=RGF0P
w=0.5e-6
l=10.2e-6
model=rhigh
body=vss
spiceprefix=X
b=0
}
C {sg13g2_pr/rhigh.sym} 320 1680 0 0 {name=RGF0N
w=0.5e-6
l=10.2e-6
model=rhigh
body=vss
spiceprefix=X
b=0
}
C {lab_pin.sym} 80 1420 0 0 {name=l113 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 320 1420 0 1 {name=l114 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 80 1580 0 0 {name=l115 sig_type=std_logic lab=gf0p}
C {lab_pin.sym} 320 1580 0 1 {name=l116 sig_type=std_logic lab=gf0n}
C {lab_pin.sym} 200 1430 0 0 {name=l117 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 200 1640 0 1 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 1740 0 0 {name=l119 sig_type=std_logic lab=vb_var}
C {lab_pin.sym} 320 1740 0 1 {name=l120 sig_type=std_logic lab=vb_var}
N 440 1450 440 1420 {lab=tank_p}
N 680 1450 680 1420 {lab=tank_n}
N 440 1510 440 1580 {lab=gf1p}
N 440 1580 520 1580 {lab=gf1p}
N 440 1580 440 1650 {lab=gf1p}
N 680 1510 680 1580 {lab=gf1n}
N 600 1580 680 1580 {lab=gf1n}
N 680 1580 680 1650 {lab=gf1n}
N 560 1550 560 1430 {lab=vtune}
N 560 1610 560 1640 {lab=vss}
N 440 1710 440 1740 {lab=vb_var}
N 680 1710 680 1740 {lab=vb_var}
C {sg13g2_pr/cap_cmim.sym} 440 1480 0 0 {name=CCF1P
model=cap_cmim
w=10.0e-6
l=10.0e-6
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 680 1480 0 0 {name=CCF1N
model=cap_cmim
w=10.0e-6
l=10.0e-6
spiceprefix=X
}
C {sg13g2_pr/sg13_svaricap.sym} 560 1580 0 0 {name=VF1
model=sg13_hv_svaricap
w=8.1u
l=0.8u
Nx=1
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} 440 1680 0 0 {name=RGF1P
w=0.5e-6
l=10.2e-6
model=rhigh
body=vss
spiceprefix=X
b=0
}
C {sg13g2_pr/rhigh.sym} 680 1680 0 0 {name=RGF1N
w=0.5e-6
l=10.2e-6
model=rhigh
body=vss
spiceprefix=X
b=0
}
C {lab_pin.sym} 440 1420 0 0 {name=l121 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 680 1420 0 1 {name=l122 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 440 1580 0 0 {name=l123 sig_type=std_logic lab=gf1p}
C {lab_pin.sym} 680 1580 0 1 {name=l124 sig_type=std_logic lab=gf1n}
C {lab_pin.sym} 560 1430 0 0 {name=l125 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 560 1640 0 1 {name=l126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1740 0 0 {name=l127 sig_type=std_logic lab=vb_var}
C {lab_pin.sym} 680 1740 0 1 {name=l128 sig_type=std_logic lab=vb_var}
N 800 1450 800 1420 {lab=tank_p}
N 1040 1450 1040 1420 {lab=tank_n}
N 800 1510 800 1580 {lab=gf2p}
N 800 1580 880 1580 {lab=gf2p}
N 800 1580 800 1650 {lab=gf2p}
N 1040 1510 1040 1580 {lab=gf2n}
N 960 1580 1040 1580 {lab=gf2n}
N 1040 1580 1040 1650 {lab=gf2n}
N 920 1550 920 1430 {lab=vtune}
N 920 1610 920 1640 {lab=vss}
N 800 1710 800 1740 {lab=vb_var}
N 1040 1710 1040 1740 {lab=vb_var}
C {sg13g2_pr/cap_cmim.sym} 800 1480 0 0 {name=CCF2P
model=cap_cmim
w=10.0e-6
l=10.0e-6
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1040 1480 0 0 {name=CCF2N
model=cap_cmim
w=10.0e-6
l=10.0e-6
spiceprefix=X
}
C {sg13g2_pr/sg13_svaricap.sym} 920 1580 0 0 {name=VF2
model=sg13_hv_svaricap
w=8.1u
l=0.8u
Nx=1
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} 800 1680 0 0 {name=RGF2P
w=0.5e-6
l=10.2e-6
model=rhigh
body=vss
spiceprefix=X
b=0
}
C {sg13g2_pr/rhigh.sym} 1040 1680 0 0 {name=RGF2N
w=0.5e-6
l=10.2e-6
model=rhigh
body=vss
spiceprefix=X
b=0
}
C {lab_pin.sym} 800 1420 0 0 {name=l129 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 1040 1420 0 1 {name=l130 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 800 1580 0 0 {name=l131 sig_type=std_logic lab=gf2p}
C {lab_pin.sym} 1040 1580 0 1 {name=l132 sig_type=std_logic lab=gf2n}
C {lab_pin.sym} 920 1430 0 0 {name=l133 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 920 1640 0 1 {name=l134 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 1740 0 0 {name=l135 sig_type=std_logic lab=vb_var}
C {lab_pin.sym} 1040 1740 0 1 {name=l136 sig_type=std_logic lab=vb_var}
T {unit cap: 10 um square, 100 um2, about 152 fF
(scaled by area from the 120 um2 unit's 182 fF),
about five times the unit varactor; the bank is
0.83 of its first drawn size, so that with no fixed
caps the trimmed centre sits near coarse code 4
at every corner (tt: 5.03 to 5.49 GHz from code 0
to 7, doc/design_failures.md)} 780 -225 0 0 0.2 0.2 {}
T {unit varactor, Nx 1, w 8.1 um: about 31 fF a gate
in accumulation and 17 fF in depletion at tt, scaled
by width from the 9.74 um unit's 37 and 21 fF;
bits 2, 4 and 8 units, fine 3 units} 780 -120 0 0 0.2 0.2 {}
T {unit gate resistor: 33 kohm at tt; gate time
constant about 6.0 ns at tt and 7.2 ns at slow,
scaled with the caps from 7.2 and 8.6 ns at the
first drawn size (the former bit 0: 7.6 and 9.2 ns)} 780 -15 0 0 0.2 0.2 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=tank_p}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=tank_n}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=c0}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=c1}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=c2}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=vtune}
C {ipin.sym} -400 -60 0 0 {name=p7 lab=vb_var}
C {iopin.sym} -400 -20 0 0 {name=p8 lab=vss}
