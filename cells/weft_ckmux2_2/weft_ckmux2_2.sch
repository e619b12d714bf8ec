v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SA} -20 -170 0 0 0.3 0.3 {}
T {SB} 200 -170 0 0 0.3 0.3 {}
T {stage 0, S low} 470 -290 0 0 0.3 0.3 {}
T {stage 1, S high} 750 -290 0 0 0.3 0.3 {}
T {O} 1060 -170 0 0 0.3 0.3 {}
N 20 -90 20 -110 {lab=VDD}
N 20 90 20 110 {lab=VSS}
N 20 -60 50 -60 {lab=VDD}
N 20 60 50 60 {lab=VSS}
N 20 -30 20 0 {lab=SN}
N 20 0 20 30 {lab=SN}
N 20 0 80 0 {lab=SN}
N -20 -60 -40 -60 {lab=S}
N -40 -60 -40 0 {lab=S}
N -40 0 -40 60 {lab=S}
N -40 60 -20 60 {lab=S}
N -80 0 -40 0 {lab=S}
N 240 -90 240 -110 {lab=VDD}
N 240 90 240 110 {lab=VSS}
N 240 -60 270 -60 {lab=VDD}
N 240 60 270 60 {lab=VSS}
N 240 -30 240 0 {lab=SP}
N 240 0 240 30 {lab=SP}
N 240 0 300 0 {lab=SP}
N 200 -60 180 -60 {lab=SN}
N 180 -60 180 0 {lab=SN}
N 180 0 180 60 {lab=SN}
N 180 60 200 60 {lab=SN}
N 140 0 180 0 {lab=SN}
N 80 0 140 0 {lab=SN}
N 540 -210 540 -230 {lab=VDD}
N 540 210 540 230 {lab=VSS}
N 540 -180 570 -180 {lab=VDD}
N 540 -60 570 -60 {lab=VDD}
N 540 60 570 60 {lab=VSS}
N 540 180 570 180 {lab=VSS}
N 540 -150 540 -120 {lab=n4}
N 540 -120 540 -90 {lab=n4}
N 540 -120 600 -120 {lab=n4}
N 540 150 540 120 {lab=n1}
N 540 120 540 90 {lab=n1}
N 540 120 600 120 {lab=n1}
N 540 -30 540 0 {lab=XN}
N 540 0 540 30 {lab=XN}
N 540 0 600 0 {lab=XN}
N 500 -60 480 -60 {lab=A0}
N 480 -60 480 0 {lab=A0}
N 480 0 480 60 {lab=A0}
N 480 60 500 60 {lab=A0}
N 440 0 480 0 {lab=A0}
N 500 -180 470 -180 {lab=SP}
N 500 180 470 180 {lab=SN}
N 820 -210 820 -230 {lab=VDD}
N 820 210 820 230 {lab=VSS}
N 820 -180 850 -180 {lab=VDD}
N 820 -60 850 -60 {lab=VDD}
N 820 60 850 60 {lab=VSS}
N 820 180 850 180 {lab=VSS}
N 820 -150 820 -120 {lab=n5}
N 820 -120 820 -90 {lab=n5}
N 820 -120 880 -120 {lab=n5}
N 820 150 820 120 {lab=n3}
N 820 120 820 90 {lab=n3}
N 820 120 880 120 {lab=n3}
N 820 -30 820 0 {lab=XN}
N 820 0 820 30 {lab=XN}
N 820 0 880 0 {lab=XN}
N 780 -60 760 -60 {lab=A1}
N 760 -60 760 0 {lab=A1}
N 760 0 760 60 {lab=A1}
N 760 60 780 60 {lab=A1}
N 720 0 760 0 {lab=A1}
N 780 -180 750 -180 {lab=SN}
N 780 180 750 180 {lab=SP}
N 1100 -90 1100 -110 {lab=VDD}
N 1100 90 1100 110 {lab=VSS}
N 1100 -60 1130 -60 {lab=VDD}
N 1100 60 1130 60 {lab=VSS}
N 1100 -30 1100 0 {lab=X}
N 1100 0 1100 30 {lab=X}
N 1100 0 1160 0 {lab=X}
N 1060 -60 1040 -60 {lab=XN}
N 1040 -60 1040 0 {lab=XN}
N 1040 0 1040 60 {lab=XN}
N 1040 60 1060 60 {lab=XN}
N 1000 0 1040 0 {lab=XN}
C {opin.sym} 1160 0 0 0 {name=p1 lab=X}
C {ipin.sym} 440 0 0 0 {name=p2 lab=A0}
C {ipin.sym} 720 0 0 0 {name=p3 lab=A1}
C {ipin.sym} -80 0 0 0 {name=p4 lab=S}
C {iopin.sym} -80 -300 0 0 {name=p5 lab=VDD}
C {iopin.sym} -80 -260 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=SAP
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=SAN
l=0.13u
w=0.55u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -110 3 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 110 1 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 50 -60 2 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 50 60 2 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -60 0 0 {name=SBP
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 60 0 0 {name=SBN
l=0.13u
w=0.55u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 240 -110 3 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 110 1 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 270 -60 2 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 270 60 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 0 3 0 {name=l9 sig_type=std_logic lab=SN}
C {lab_pin.sym} 300 0 2 0 {name=l10 sig_type=std_logic lab=SP}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -180 0 0 {name=P0E
l=0.13u
w=1.08u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -60 0 0 {name=P0D
l=0.13u
w=1.08u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 60 0 0 {name=N0D
l=0.13u
w=0.58u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 180 0 0 {name=N0E
l=0.13u
w=0.58u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 -230 3 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 230 1 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 570 -180 2 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 570 -60 2 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 570 60 2 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 570 180 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 -120 2 0 {name=l17 sig_type=std_logic lab=n4}
C {lab_pin.sym} 600 120 2 0 {name=l18 sig_type=std_logic lab=n1}
C {lab_pin.sym} 600 0 2 0 {name=l19 sig_type=std_logic lab=XN}
C {lab_pin.sym} 470 -180 0 0 {name=l20 sig_type=std_logic lab=SP}
C {lab_pin.sym} 470 180 0 0 {name=l21 sig_type=std_logic lab=SN}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -180 0 0 {name=P1E
l=0.13u
w=1.08u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -60 0 0 {name=P1D
l=0.13u
w=1.08u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 60 0 0 {name=N1D
l=0.13u
w=0.58u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 180 0 0 {name=N1E
l=0.13u
w=0.58u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -230 3 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 230 1 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 850 -180 2 0 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 850 -60 2 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 850 60 2 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 850 180 2 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 -120 2 0 {name=l28 sig_type=std_logic lab=n5}
C {lab_pin.sym} 880 120 2 0 {name=l29 sig_type=std_logic lab=n3}
C {lab_pin.sym} 880 0 2 0 {name=l30 sig_type=std_logic lab=XN}
C {lab_pin.sym} 750 -180 0 0 {name=l31 sig_type=std_logic lab=SN}
C {lab_pin.sym} 750 180 0 0 {name=l32 sig_type=std_logic lab=SP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -60 0 0 {name=OP
l=0.13u
w=2.24u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 60 0 0 {name=ON
l=0.13u
w=1.48u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1100 -110 3 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 110 1 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1130 -60 2 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1130 60 2 0 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 0 0 0 {name=l37 sig_type=std_logic lab=XN}
