v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DICE 1 (N1 N2 N3 N11)} -40 -560 0 0 0.4 0.4 {}
T {CCE 1} 0 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -380 0 0 {name=PC1
l=0.20u
w=1.135u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 -380 0 -380 {lab=N1}
C {lab_pin.sym} 0 -380 0 0 {name=l1 sig_type=std_logic lab=N1}
N 60 -410 60 -430 {lab=VDD}
C {lab_pin.sym} 60 -430 3 0 {name=l2 sig_type=std_logic lab=VDD}
N 60 -350 60 -330 {lab=N2}
C {lab_pin.sym} 60 -330 1 0 {name=l3 sig_type=std_logic lab=N2}
N 60 -380 90 -380 {lab=VDD}
C {lab_pin.sym} 90 -380 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -200 0 0 {name=NC1
l=0.20u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 -200 0 -200 {lab=N2}
C {lab_pin.sym} 0 -200 0 0 {name=l5 sig_type=std_logic lab=N2}
N 60 -230 60 -250 {lab=N1}
C {lab_pin.sym} 60 -250 3 0 {name=l6 sig_type=std_logic lab=N1}
N 60 -170 60 -150 {lab=VSS}
C {lab_pin.sym} 60 -150 1 0 {name=l7 sig_type=std_logic lab=VSS}
N 60 -200 90 -200 {lab=VSS}
C {lab_pin.sym} 90 -200 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {CCE 2} 240 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -380 0 0 {name=PC2
l=0.20u
w=1.135u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 260 -380 240 -380 {lab=N2}
C {lab_pin.sym} 240 -380 0 0 {name=l9 sig_type=std_logic lab=N2}
N 300 -410 300 -430 {lab=VDD}
C {lab_pin.sym} 300 -430 3 0 {name=l10 sig_type=std_logic lab=VDD}
N 300 -350 300 -330 {lab=N3}
C {lab_pin.sym} 300 -330 1 0 {name=l11 sig_type=std_logic lab=N3}
N 300 -380 330 -380 {lab=VDD}
C {lab_pin.sym} 330 -380 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -200 0 0 {name=NC2
l=0.20u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 260 -200 240 -200 {lab=N3}
C {lab_pin.sym} 240 -200 0 0 {name=l13 sig_type=std_logic lab=N3}
N 300 -230 300 -250 {lab=N2}
C {lab_pin.sym} 300 -250 3 0 {name=l14 sig_type=std_logic lab=N2}
N 300 -170 300 -150 {lab=VSS}
C {lab_pin.sym} 300 -150 1 0 {name=l15 sig_type=std_logic lab=VSS}
N 300 -200 330 -200 {lab=VSS}
C {lab_pin.sym} 330 -200 2 0 {name=l16 sig_type=std_logic lab=VSS}
T {CCE 11} 480 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -380 0 0 {name=PC11
l=0.20u
w=1.135u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 500 -380 480 -380 {lab=N11}
C {lab_pin.sym} 480 -380 0 0 {name=l17 sig_type=std_logic lab=N11}
N 540 -410 540 -430 {lab=VDD}
C {lab_pin.sym} 540 -430 3 0 {name=l18 sig_type=std_logic lab=VDD}
N 540 -350 540 -330 {lab=N1}
C {lab_pin.sym} 540 -330 1 0 {name=l19 sig_type=std_logic lab=N1}
N 540 -380 570 -380 {lab=VDD}
C {lab_pin.sym} 570 -380 2 0 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -200 0 0 {name=NC11
l=0.20u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 500 -200 480 -200 {lab=N1}
C {lab_pin.sym} 480 -200 0 0 {name=l21 sig_type=std_logic lab=N1}
N 540 -230 540 -250 {lab=N11}
C {lab_pin.sym} 540 -250 3 0 {name=l22 sig_type=std_logic lab=N11}
N 540 -170 540 -150 {lab=VSS}
C {lab_pin.sym} 540 -150 1 0 {name=l23 sig_type=std_logic lab=VSS}
N 540 -200 570 -200 {lab=VSS}
C {lab_pin.sym} 570 -200 2 0 {name=l24 sig_type=std_logic lab=VSS}
T {CCE 12} 720 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -380 0 0 {name=PC12
l=0.20u
w=1.135u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 740 -380 720 -380 {lab=N3}
C {lab_pin.sym} 720 -380 0 0 {name=l25 sig_type=std_logic lab=N3}
N 780 -410 780 -430 {lab=VDD}
C {lab_pin.sym} 780 -430 3 0 {name=l26 sig_type=std_logic lab=VDD}
N 780 -350 780 -330 {lab=N11}
C {lab_pin.sym} 780 -330 1 0 {name=l27 sig_type=std_logic lab=N11}
N 780 -380 810 -380 {lab=VDD}
C {lab_pin.sym} 810 -380 2 0 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -200 0 0 {name=NC12
l=0.20u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 740 -200 720 -200 {lab=N11}
C {lab_pin.sym} 720 -200 0 0 {name=l29 sig_type=std_logic lab=N11}
N 780 -230 780 -250 {lab=N3}
C {lab_pin.sym} 780 -250 3 0 {name=l30 sig_type=std_logic lab=N3}
N 780 -170 780 -150 {lab=VSS}
C {lab_pin.sym} 780 -150 1 0 {name=l31 sig_type=std_logic lab=VSS}
N 780 -200 810 -200 {lab=VSS}
C {lab_pin.sym} 810 -200 2 0 {name=l32 sig_type=std_logic lab=VSS}
T {DICE 2 (N3 N4 N5 N12)} 960 -560 0 0 0.4 0.4 {}
T {CCE 3} 1000 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -380 0 0 {name=PC3
l=0.20u
w=1.135u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1020 -380 1000 -380 {lab=N3}
C {lab_pin.sym} 1000 -380 0 0 {name=l33 sig_type=std_logic lab=N3}
N 1060 -410 1060 -430 {lab=VDD}
C {lab_pin.sym} 1060 -430 3 0 {name=l34 sig_type=std_logic lab=VDD}
N 1060 -350 1060 -330 {lab=N4}
C {lab_pin.sym} 1060 -330 1 0 {name=l35 sig_type=std_logic lab=N4}
N 1060 -380 1090 -380 {lab=VDD}
C {lab_pin.sym} 1090 -380 2 0 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -200 0 0 {name=NC3
l=0.20u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1020 -200 1000 -200 {lab=N4}
C {lab_pin.sym} 1000 -200 0 0 {name=l37 sig_type=std_logic lab=N4}
N 1060 -230 1060 -250 {lab=N3}
C {lab_pin.sym} 1060 -250 3 0 {name=l38 sig_type=std_logic lab=N3}
N 1060 -170 1060 -150 {lab=VSS}
C {lab_pin.sym} 1060 -150 1 0 {name=l39 sig_type=std_logic lab=VSS}
N 1060 -200 1090 -200 {lab=VSS}
C {lab_pin.sym} 1090 -200 2 0 {name=l40 sig_type=std_logic lab=VSS}
T {CCE 4} 1240 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -380 0 0 {name=PC4
l=0.20u
w=1.135u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1260 -380 1240 -380 {lab=N4}
C {lab_pin.sym} 1240 -380 0 0 {name=l41 sig_type=std_logic lab=N4}
N 1300 -410 1300 -430 {lab=VDD}
C {lab_pin.sym} 1300 -430 3 0 {name=l42 sig_type=std_logic lab=VDD}
N 1300 -350 1300 -330 {lab=N5}
C {lab_pin.sym} 1300 -330 1 0 {name=l43 sig_type=std_logic lab=N5}
N 1300 -380 1330 -380 {lab=VDD}
C {lab_pin.sym} 1330 -380 2 0 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -200 0 0 {name=NC4
l=0.20u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1260 -200 1240 -200 {lab=N5}
C {lab_pin.sym} 1240 -200 0 0 {name=l45 sig_type=std_logic lab=N5}
N 1300 -230 1300 -250 {lab=N4}
C {lab_pin.sym} 1300 -250 3 0 {name=l46 sig_type=std_logic lab=N4}
N 1300 -170 1300 -150 {lab=VSS}
C {lab_pin.sym} 1300 -150 1 0 {name=l47 sig_type=std_logic lab=VSS}
N 1300 -200 1330 -200 {lab=VSS}
C {lab_pin.sym} 1330 -200 2 0 {name=l48 sig_type=std_logic lab=VSS}
T {CCE 13} 1480 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -380 0 0 {name=PC13
l=0.20u
w=1.135u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1500 -380 1480 -380 {lab=N12}
C {lab_pin.sym} 1480 -380 0 0 {name=l49 sig_type=std_logic lab=N12}
N 1540 -410 1540 -430 {lab=VDD}
C {lab_pin.sym} 1540 -430 3 0 {name=l50 sig_type=std_logic lab=VDD}
N 1540 -350 1540 -330 {lab=N3}
C {lab_pin.sym} 1540 -330 1 0 {name=l51 sig_type=std_logic lab=N3}
N 1540 -380 1570 -380 {lab=VDD}
C {lab_pin.sym} 1570 -380 2 0 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 -200 0 0 {name=NC13
l=0.20u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1500 -200 1480 -200 {lab=N3}
C {lab_pin.sym} 1480 -200 0 0 {name=l53 sig_type=std_logic lab=N3}
N 1540 -230 1540 -250 {lab=N12}
C {lab_pin.sym} 1540 -250 3 0 {name=l54 sig_type=std_logic lab=N12}
N 1540 -170 1540 -150 {lab=VSS}
C {lab_pin.sym} 1540 -150 1 0 {name=l55 sig_type=std_logic lab=VSS}
N 1540 -200 1570 -200 {lab=VSS}
C {lab_pin.sym} 1570 -200 2 0 {name=l56 sig_type=std_logic lab=VSS}
T {CCE 14} 1720 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -380 0 0 {name=PC14
l=0.20u
w=1.135u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1740 -380 1720 -380 {lab=N5}
C {lab_pin.sym} 1720 -380 0 0 {name=l57 sig_type=std_logic lab=N5}
N 1780 -410 1780 -430 {lab=VDD}
C {lab_pin.sym} 1780 -430 3 0 {name=l58 sig_type=std_logic lab=VDD}
N 1780 -350 1780 -330 {lab=N12}
C {lab_pin.sym} 1780 -330 1 0 {name=l59 sig_type=std_logic lab=N12}
N 1780 -380 1810 -380 {lab=VDD}
C {lab_pin.sym} 1810 -380 2 0 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 -200 0 0 {name=NC14
l=0.20u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1740 -200 1720 -200 {lab=N12}
C {lab_pin.sym} 1720 -200 0 0 {name=l61 sig_type=std_logic lab=N12}
N 1780 -230 1780 -250 {lab=N5}
C {lab_pin.sym} 1780 -250 3 0 {name=l62 sig_type=std_logic lab=N5}
N 1780 -170 1780 -150 {lab=VSS}
C {lab_pin.sym} 1780 -150 1 0 {name=l63 sig_type=std_logic lab=VSS}
N 1780 -200 1810 -200 {lab=VSS}
C {lab_pin.sym} 1810 -200 2 0 {name=l64 sig_type=std_logic lab=VSS}
T {DICE 3 (N5 N6 N7 N13)} 1960 -560 0 0 0.4 0.4 {}
T {CCE 5} 2000 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 -380 0 0 {name=PC5
l=0.20u
w=1.135u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2020 -380 2000 -380 {lab=N5}
C {lab_pin.sym} 2000 -380 0 0 {name=l65 sig_type=std_logic lab=N5}
N 2060 -410 2060 -430 {lab=VDD}
C {lab_pin.sym} 2060 -430 3 0 {name=l66 sig_type=std_logic lab=VDD}
N 2060 -350 2060 -330 {lab=N6}
C {lab_pin.sym} 2060 -330 1 0 {name=l67 sig_type=std_logic lab=N6}
N 2060 -380 2090 -380 {lab=VDD}
C {lab_pin.sym} 2090 -380 2 0 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 -200 0 0 {name=NC5
l=0.20u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2020 -200 2000 -200 {lab=N6}
C {lab_pin.sym} 2000 -200 0 0 {name=l69 sig_type=std_logic lab=N6}
N 2060 -230 2060 -250 {lab=N5}
C {lab_pin.sym} 2060 -250 3 0 {name=l70 sig_type=std_logic lab=N5}
N 2060 -170 2060 -150 {lab=VSS}
C {lab_pin.sym} 2060 -150 1 0 {name=l71 sig_type=std_logic lab=VSS}
N 2060 -200 2090 -200 {lab=VSS}
C {lab_pin.sym} 2090 -200 2 0 {name=l72 sig_type=std_logic lab=VSS}
T {CCE 6} 2240 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 -380 0 0 {name=PC6
l=0.20u
w=1.135u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2260 -380 2240 -380 {lab=N6}
C {lab_pin.sym} 2240 -380 0 0 {name=l73 sig_type=std_logic lab=N6}
N 2300 -410 2300 -430 {lab=VDD}
C {lab_pin.sym} 2300 -430 3 0 {name=l74 sig_type=std_logic lab=VDD}
N 2300 -350 2300 -330 {lab=N7}
C {lab_pin.sym} 2300 -330 1 0 {name=l75 sig_type=std_logic lab=N7}
N 2300 -380 2330 -380 {lab=VDD}
C {lab_pin.sym} 2330 -380 2 0 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 -200 0 0 {name=NC6
l=0.20u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2260 -200 2240 -200 {lab=N7}
C {lab_pin.sym} 2240 -200 0 0 {name=l77 sig_type=std_logic lab=N7}
N 2300 -230 2300 -250 {lab=N6}
C {lab_pin.sym} 2300 -250 3 0 {name=l78 sig_type=std_logic lab=N6}
N 2300 -170 2300 -150 {lab=VSS}
C {lab_pin.sym} 2300 -150 1 0 {name=l79 sig_type=std_logic lab=VSS}
N 2300 -200 2330 -200 {lab=VSS}
C {lab_pin.sym} 2330 -200 2 0 {name=l80 sig_type=std_logic lab=VSS}
T {CCE 15} 2480 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 -380 0 0 {name=PC15
l=0.20u
w=1.135u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2500 -380 2480 -380 {lab=N13}
C {lab_pin.sym} 2480 -380 0 0 {name=l81 sig_type=std_logic lab=N13}
N 2540 -410 2540 -430 {lab=VDD}
C {lab_pin.sym} 2540 -430 3 0 {name=l82 sig_type=std_logic lab=VDD}
N 2540 -350 2540 -330 {lab=N5}
C {lab_pin.sym} 2540 -330 1 0 {name=l83 sig_type=std_logic lab=N5}
N 2540 -380 2570 -380 {lab=VDD}
C {lab_pin.sym} 2570 -380 2 0 {name=l84 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 -200 0 0 {name=NC15
l=0.20u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2500 -200 2480 -200 {lab=N5}
C {lab_pin.sym} 2480 -200 0 0 {name=l85 sig_type=std_logic lab=N5}
N 2540 -230 2540 -250 {lab=N13}
C {lab_pin.sym} 2540 -250 3 0 {name=l86 sig_type=std_logic lab=N13}
N 2540 -170 2540 -150 {lab=VSS}
C {lab_pin.sym} 2540 -150 1 0 {name=l87 sig_type=std_logic lab=VSS}
N 2540 -200 2570 -200 {lab=VSS}
C {lab_pin.sym} 2570 -200 2 0 {name=l88 sig_type=std_logic lab=VSS}
T {CCE 16} 2720 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 -380 0 0 {name=PC16
l=0.20u
w=1.135u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2740 -380 2720 -380 {lab=N7}
C {lab_pin.sym} 2720 -380 0 0 {name=l89 sig_type=std_logic lab=N7}
N 2780 -410 2780 -430 {lab=VDD}
C {lab_pin.sym} 2780 -430 3 0 {name=l90 sig_type=std_logic lab=VDD}
N 2780 -350 2780 -330 {lab=N13}
C {lab_pin.sym} 2780 -330 1 0 {name=l91 sig_type=std_logic lab=N13}
N 2780 -380 2810 -380 {lab=VDD}
C {lab_pin.sym} 2810 -380 2 0 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 -200 0 0 {name=NC16
l=0.20u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2740 -200 2720 -200 {lab=N13}
C {lab_pin.sym} 2720 -200 0 0 {name=l93 sig_type=std_logic lab=N13}
N 2780 -230 2780 -250 {lab=N7}
C {lab_pin.sym} 2780 -250 3 0 {name=l94 sig_type=std_logic lab=N7}
N 2780 -170 2780 -150 {lab=VSS}
C {lab_pin.sym} 2780 -150 1 0 {name=l95 sig_type=std_logic lab=VSS}
N 2780 -200 2810 -200 {lab=VSS}
C {lab_pin.sym} 2810 -200 2 0 {name=l96 sig_type=std_logic lab=VSS}
T {DICE 4 (N7 N8 N9 N14)} 2960 -560 0 0 0.4 0.4 {}
T {CCE 7} 3000 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3040 -380 0 0 {name=PC7
l=0.20u
w=1.135u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 3020 -380 3000 -380 {lab=N7}
C {lab_pin.sym} 3000 -380 0 0 {name=l97 sig_type=std_logic lab=N7}
N 3060 -410 3060 -430 {lab=VDD}
C {lab_pin.sym} 3060 -430 3 0 {name=l98 sig_type=std_logic lab=VDD}
N 3060 -350 3060 -330 {lab=N8}
C {lab_pin.sym} 3060 -330 1 0 {name=l99 sig_type=std_logic lab=N8}
N 3060 -380 3090 -380 {lab=VDD}
C {lab_pin.sym} 3090 -380 2 0 {name=l100 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3040 -200 0 0 {name=NC7
l=0.20u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3020 -200 3000 -200 {lab=N8}
C {lab_pin.sym} 3000 -200 0 0 {name=l101 sig_type=std_logic lab=N8}
N 3060 -230 3060 -250 {lab=N7}
C {lab_pin.sym} 3060 -250 3 0 {name=l102 sig_type=std_logic lab=N7}
N 3060 -170 3060 -150 {lab=VSS}
C {lab_pin.sym} 3060 -150 1 0 {name=l103 sig_type=std_logic lab=VSS}
N 3060 -200 3090 -200 {lab=VSS}
C {lab_pin.sym} 3090 -200 2 0 {name=l104 sig_type=std_logic lab=VSS}
T {CCE 8} 3240 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3280 -380 0 0 {name=PC8
l=0.20u
w=1.135u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 3260 -380 3240 -380 {lab=N8}
C {lab_pin.sym} 3240 -380 0 0 {name=l105 sig_type=std_logic lab=N8}
N 3300 -410 3300 -430 {lab=VDD}
C {lab_pin.sym} 3300 -430 3 0 {name=l106 sig_type=std_logic lab=VDD}
N 3300 -350 3300 -330 {lab=N9}
C {lab_pin.sym} 3300 -330 1 0 {name=l107 sig_type=std_logic lab=N9}
N 3300 -380 3330 -380 {lab=VDD}
C {lab_pin.sym} 3330 -380 2 0 {name=l108 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 -200 0 0 {name=NC8
l=0.20u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3260 -200 3240 -200 {lab=N9}
C {lab_pin.sym} 3240 -200 0 0 {name=l109 sig_type=std_logic lab=N9}
N 3300 -230 3300 -250 {lab=N8}
C {lab_pin.sym} 3300 -250 3 0 {name=l110 sig_type=std_logic lab=N8}
N 3300 -170 3300 -150 {lab=VSS}
C {lab_pin.sym} 3300 -150 1 0 {name=l111 sig_type=std_logic lab=VSS}
N 3300 -200 3330 -200 {lab=VSS}
C {lab_pin.sym} 3330 -200 2 0 {name=l112 sig_type=std_logic lab=VSS}
T {CCE 17} 3480 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3520 -380 0 0 {name=PC17
l=0.20u
w=1.135u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 3500 -380 3480 -380 {lab=N14}
C {lab_pin.sym} 3480 -380 0 0 {name=l113 sig_type=std_logic lab=N14}
N 3540 -410 3540 -430 {lab=VDD}
C {lab_pin.sym} 3540 -430 3 0 {name=l114 sig_type=std_logic lab=VDD}
N 3540 -350 3540 -330 {lab=N7}
C {lab_pin.sym} 3540 -330 1 0 {name=l115 sig_type=std_logic lab=N7}
N 3540 -380 3570 -380 {lab=VDD}
C {lab_pin.sym} 3570 -380 2 0 {name=l116 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3520 -200 0 0 {name=NC17
l=0.20u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3500 -200 3480 -200 {lab=N7}
C {lab_pin.sym} 3480 -200 0 0 {name=l117 sig_type=std_logic lab=N7}
N 3540 -230 3540 -250 {lab=N14}
C {lab_pin.sym} 3540 -250 3 0 {name=l118 sig_type=std_logic lab=N14}
N 3540 -170 3540 -150 {lab=VSS}
C {lab_pin.sym} 3540 -150 1 0 {name=l119 sig_type=std_logic lab=VSS}
N 3540 -200 3570 -200 {lab=VSS}
C {lab_pin.sym} 3570 -200 2 0 {name=l120 sig_type=std_logic lab=VSS}
T {CCE 18} 3720 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3760 -380 0 0 {name=PC18
l=0.20u
w=1.135u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 3740 -380 3720 -380 {lab=N9}
C {lab_pin.sym} 3720 -380 0 0 {name=l121 sig_type=std_logic lab=N9}
N 3780 -410 3780 -430 {lab=VDD}
C {lab_pin.sym} 3780 -430 3 0 {name=l122 sig_type=std_logic lab=VDD}
N 3780 -350 3780 -330 {lab=N14}
C {lab_pin.sym} 3780 -330 1 0 {name=l123 sig_type=std_logic lab=N14}
N 3780 -380 3810 -380 {lab=VDD}
C {lab_pin.sym} 3810 -380 2 0 {name=l124 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3760 -200 0 0 {name=NC18
l=0.20u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3740 -200 3720 -200 {lab=N14}
C {lab_pin.sym} 3720 -200 0 0 {name=l125 sig_type=std_logic lab=N14}
N 3780 -230 3780 -250 {lab=N9}
C {lab_pin.sym} 3780 -250 3 0 {name=l126 sig_type=std_logic lab=N9}
N 3780 -170 3780 -150 {lab=VSS}
C {lab_pin.sym} 3780 -150 1 0 {name=l127 sig_type=std_logic lab=VSS}
N 3780 -200 3810 -200 {lab=VSS}
C {lab_pin.sym} 3810 -200 2 0 {name=l128 sig_type=std_logic lab=VSS}
T {DICE 5 (N9 N10 N1 N15)} 3960 -560 0 0 0.4 0.4 {}
T {CCE 9} 4000 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4040 -380 0 0 {name=PC9
l=0.20u
w=1.135u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 4020 -380 4000 -380 {lab=N9}
C {lab_pin.sym} 4000 -380 0 0 {name=l129 sig_type=std_logic lab=N9}
N 4060 -410 4060 -430 {lab=VDD}
C {lab_pin.sym} 4060 -430 3 0 {name=l130 sig_type=std_logic lab=VDD}
N 4060 -350 4060 -330 {lab=N10}
C {lab_pin.sym} 4060 -330 1 0 {name=l131 sig_type=std_logic lab=N10}
N 4060 -380 4090 -380 {lab=VDD}
C {lab_pin.sym} 4090 -380 2 0 {name=l132 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4040 -200 0 0 {name=NC9
l=0.20u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 4020 -200 4000 -200 {lab=N10}
C {lab_pin.sym} 4000 -200 0 0 {name=l133 sig_type=std_logic lab=N10}
N 4060 -230 4060 -250 {lab=N9}
C {lab_pin.sym} 4060 -250 3 0 {name=l134 sig_type=std_logic lab=N9}
N 4060 -170 4060 -150 {lab=VSS}
C {lab_pin.sym} 4060 -150 1 0 {name=l135 sig_type=std_logic lab=VSS}
N 4060 -200 4090 -200 {lab=VSS}
C {lab_pin.sym} 4090 -200 2 0 {name=l136 sig_type=std_logic lab=VSS}
T {CCE 10} 4240 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4280 -380 0 0 {name=PC10
l=0.20u
w=1.135u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 4260 -380 4240 -380 {lab=N10}
C {lab_pin.sym} 4240 -380 0 0 {name=l137 sig_type=std_logic lab=N10}
N 4300 -410 4300 -430 {lab=VDD}
C {lab_pin.sym} 4300 -430 3 0 {name=l138 sig_type=std_logic lab=VDD}
N 4300 -350 4300 -330 {lab=N1}
C {lab_pin.sym} 4300 -330 1 0 {name=l139 sig_type=std_logic lab=N1}
N 4300 -380 4330 -380 {lab=VDD}
C {lab_pin.sym} 4330 -380 2 0 {name=l140 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4280 -200 0 0 {name=NC10
l=0.20u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 4260 -200 4240 -200 {lab=N1}
C {lab_pin.sym} 4240 -200 0 0 {name=l141 sig_type=std_logic lab=N1}
N 4300 -230 4300 -250 {lab=N10}
C {lab_pin.sym} 4300 -250 3 0 {name=l142 sig_type=std_logic lab=N10}
N 4300 -170 4300 -150 {lab=VSS}
C {lab_pin.sym} 4300 -150 1 0 {name=l143 sig_type=std_logic lab=VSS}
N 4300 -200 4330 -200 {lab=VSS}
C {lab_pin.sym} 4330 -200 2 0 {name=l144 sig_type=std_logic lab=VSS}
T {CCE 19} 4480 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4520 -380 0 0 {name=PC19
l=0.20u
w=1.135u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 4500 -380 4480 -380 {lab=N15}
C {lab_pin.sym} 4480 -380 0 0 {name=l145 sig_type=std_logic lab=N15}
N 4540 -410 4540 -430 {lab=VDD}
C {lab_pin.sym} 4540 -430 3 0 {name=l146 sig_type=std_logic lab=VDD}
N 4540 -350 4540 -330 {lab=N9}
C {lab_pin.sym} 4540 -330 1 0 {name=l147 sig_type=std_logic lab=N9}
N 4540 -380 4570 -380 {lab=VDD}
C {lab_pin.sym} 4570 -380 2 0 {name=l148 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4520 -200 0 0 {name=NC19
l=0.20u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 4500 -200 4480 -200 {lab=N9}
C {lab_pin.sym} 4480 -200 0 0 {name=l149 sig_type=std_logic lab=N9}
N 4540 -230 4540 -250 {lab=N15}
C {lab_pin.sym} 4540 -250 3 0 {name=l150 sig_type=std_logic lab=N15}
N 4540 -170 4540 -150 {lab=VSS}
C {lab_pin.sym} 4540 -150 1 0 {name=l151 sig_type=std_logic lab=VSS}
N 4540 -200 4570 -200 {lab=VSS}
C {lab_pin.sym} 4570 -200 2 0 {name=l152 sig_type=std_logic lab=VSS}
T {CCE 20} 4720 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4760 -380 0 0 {name=PC20
l=0.20u
w=1.135u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 4740 -380 4720 -380 {lab=N1}
C {lab_pin.sym} 4720 -380 0 0 {name=l153 sig_type=std_logic lab=N1}
N 4780 -410 4780 -430 {lab=VDD}
C {lab_pin.sym} 4780 -430 3 0 {name=l154 sig_type=std_logic lab=VDD}
N 4780 -350 4780 -330 {lab=N15}
C {lab_pin.sym} 4780 -330 1 0 {name=l155 sig_type=std_logic lab=N15}
N 4780 -380 4810 -380 {lab=VDD}
C {lab_pin.sym} 4810 -380 2 0 {name=l156 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4760 -200 0 0 {name=NC20
l=0.20u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 4740 -200 4720 -200 {lab=N15}
C {lab_pin.sym} 4720 -200 0 0 {name=l157 sig_type=std_logic lab=N15}
N 4780 -230 4780 -250 {lab=N1}
C {lab_pin.sym} 4780 -250 3 0 {name=l158 sig_type=std_logic lab=N1}
N 4780 -170 4780 -150 {lab=VSS}
C {lab_pin.sym} 4780 -150 1 0 {name=l159 sig_type=std_logic lab=VSS}
N 4780 -200 4810 -200 {lab=VSS}
C {lab_pin.sym} 4810 -200 2 0 {name=l160 sig_type=std_logic lab=VSS}
T {C-element (closed while CK is high)} -40 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 100 0 0 {name=PE1
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 100 0 100 {lab=N2}
C {lab_pin.sym} 0 100 0 0 {name=l161 sig_type=std_logic lab=N2}
N 60 70 60 50 {lab=VDD}
C {lab_pin.sym} 60 50 3 0 {name=l162 sig_type=std_logic lab=VDD}
N 60 130 60 150 {lab=ep1}
C {lab_pin.sym} 60 150 1 0 {name=l163 sig_type=std_logic lab=ep1}
N 60 100 90 100 {lab=VDD}
C {lab_pin.sym} 90 100 2 0 {name=l164 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 280 0 0 {name=NE1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 280 0 280 {lab=N2}
C {lab_pin.sym} 0 280 0 0 {name=l165 sig_type=std_logic lab=N2}
N 60 250 60 230 {lab=en1}
C {lab_pin.sym} 60 230 3 0 {name=l166 sig_type=std_logic lab=en1}
N 60 310 60 330 {lab=VSS}
C {lab_pin.sym} 60 330 1 0 {name=l167 sig_type=std_logic lab=VSS}
N 60 280 90 280 {lab=VSS}
C {lab_pin.sym} 90 280 2 0 {name=l168 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 100 0 0 {name=PE2
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 260 100 240 100 {lab=N10}
C {lab_pin.sym} 240 100 0 0 {name=l169 sig_type=std_logic lab=N10}
N 300 70 300 50 {lab=ep1}
C {lab_pin.sym} 300 50 3 0 {name=l170 sig_type=std_logic lab=ep1}
N 300 130 300 150 {lab=ep2}
C {lab_pin.sym} 300 150 1 0 {name=l171 sig_type=std_logic lab=ep2}
N 300 100 330 100 {lab=VDD}
C {lab_pin.sym} 330 100 2 0 {name=l172 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 280 0 0 {name=NE2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 260 280 240 280 {lab=N10}
C {lab_pin.sym} 240 280 0 0 {name=l173 sig_type=std_logic lab=N10}
N 300 250 300 230 {lab=en2}
C {lab_pin.sym} 300 230 3 0 {name=l174 sig_type=std_logic lab=en2}
N 300 310 300 330 {lab=en1}
C {lab_pin.sym} 300 330 1 0 {name=l175 sig_type=std_logic lab=en1}
N 300 280 330 280 {lab=VSS}
C {lab_pin.sym} 330 280 2 0 {name=l176 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 100 0 0 {name=PE3
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 500 100 480 100 {lab=N4}
C {lab_pin.sym} 480 100 0 0 {name=l177 sig_type=std_logic lab=N4}
N 540 70 540 50 {lab=ep2}
C {lab_pin.sym} 540 50 3 0 {name=l178 sig_type=std_logic lab=ep2}
N 540 130 540 150 {lab=ep3}
C {lab_pin.sym} 540 150 1 0 {name=l179 sig_type=std_logic lab=ep3}
N 540 100 570 100 {lab=VDD}
C {lab_pin.sym} 570 100 2 0 {name=l180 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 280 0 0 {name=NE3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 500 280 480 280 {lab=N4}
C {lab_pin.sym} 480 280 0 0 {name=l181 sig_type=std_logic lab=N4}
N 540 250 540 230 {lab=en3}
C {lab_pin.sym} 540 230 3 0 {name=l182 sig_type=std_logic lab=en3}
N 540 310 540 330 {lab=en2}
C {lab_pin.sym} 540 330 1 0 {name=l183 sig_type=std_logic lab=en2}
N 540 280 570 280 {lab=VSS}
C {lab_pin.sym} 570 280 2 0 {name=l184 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 100 0 0 {name=PE4
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 740 100 720 100 {lab=N8}
C {lab_pin.sym} 720 100 0 0 {name=l185 sig_type=std_logic lab=N8}
N 780 70 780 50 {lab=ep3}
C {lab_pin.sym} 780 50 3 0 {name=l186 sig_type=std_logic lab=ep3}
N 780 130 780 150 {lab=ep4}
C {lab_pin.sym} 780 150 1 0 {name=l187 sig_type=std_logic lab=ep4}
N 780 100 810 100 {lab=VDD}
C {lab_pin.sym} 810 100 2 0 {name=l188 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 280 0 0 {name=NE4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 740 280 720 280 {lab=N8}
C {lab_pin.sym} 720 280 0 0 {name=l189 sig_type=std_logic lab=N8}
N 780 250 780 230 {lab=en4}
C {lab_pin.sym} 780 230 3 0 {name=l190 sig_type=std_logic lab=en4}
N 780 310 780 330 {lab=en3}
C {lab_pin.sym} 780 330 1 0 {name=l191 sig_type=std_logic lab=en3}
N 780 280 810 280 {lab=VSS}
C {lab_pin.sym} 810 280 2 0 {name=l192 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 100 0 0 {name=PE5
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 980 100 960 100 {lab=N6}
C {lab_pin.sym} 960 100 0 0 {name=l193 sig_type=std_logic lab=N6}
N 1020 70 1020 50 {lab=ep4}
C {lab_pin.sym} 1020 50 3 0 {name=l194 sig_type=std_logic lab=ep4}
N 1020 130 1020 150 {lab=ep5}
C {lab_pin.sym} 1020 150 1 0 {name=l195 sig_type=std_logic lab=ep5}
N 1020 100 1050 100 {lab=VDD}
C {lab_pin.sym} 1050 100 2 0 {name=l196 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 280 0 0 {name=NE5
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 980 280 960 280 {lab=N6}
C {lab_pin.sym} 960 280 0 0 {name=l197 sig_type=std_logic lab=N6}
N 1020 250 1020 230 {lab=en5}
C {lab_pin.sym} 1020 230 3 0 {name=l198 sig_type=std_logic lab=en5}
N 1020 310 1020 330 {lab=en4}
C {lab_pin.sym} 1020 330 1 0 {name=l199 sig_type=std_logic lab=en4}
N 1020 280 1050 280 {lab=VSS}
C {lab_pin.sym} 1050 280 2 0 {name=l200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 100 0 0 {name=PE6
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1220 100 1200 100 {lab=CKI}
C {lab_pin.sym} 1200 100 0 0 {name=l201 sig_type=std_logic lab=CKI}
N 1260 70 1260 50 {lab=ep5}
C {lab_pin.sym} 1260 50 3 0 {name=l202 sig_type=std_logic lab=ep5}
N 1260 130 1260 150 {lab=X}
C {lab_pin.sym} 1260 150 1 0 {name=l203 sig_type=std_logic lab=X}
N 1260 100 1290 100 {lab=VDD}
C {lab_pin.sym} 1290 100 2 0 {name=l204 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 280 0 0 {name=NE6
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1220 280 1200 280 {lab=NCK}
C {lab_pin.sym} 1200 280 0 0 {name=l205 sig_type=std_logic lab=NCK}
N 1260 250 1260 230 {lab=X}
C {lab_pin.sym} 1260 230 3 0 {name=l206 sig_type=std_logic lab=X}
N 1260 310 1260 330 {lab=en5}
C {lab_pin.sym} 1260 330 1 0 {name=l207 sig_type=std_logic lab=en5}
N 1260 280 1290 280 {lab=VSS}
C {lab_pin.sym} 1290 280 2 0 {name=l208 sig_type=std_logic lab=VSS}
T {Transmission gates (open while CK is high)} 1560 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 100 0 0 {name=PT1
l=0.13u
w=3.6u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1580 100 1560 100 {lab=NCK}
C {lab_pin.sym} 1560 100 0 0 {name=l209 sig_type=std_logic lab=NCK}
N 1620 70 1620 50 {lab=DN}
C {lab_pin.sym} 1620 50 3 0 {name=l210 sig_type=std_logic lab=DN}
N 1620 130 1620 150 {lab=N1}
C {lab_pin.sym} 1620 150 1 0 {name=l211 sig_type=std_logic lab=N1}
N 1620 100 1650 100 {lab=VDD}
C {lab_pin.sym} 1650 100 2 0 {name=l212 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 280 0 0 {name=NT1
l=0.13u
w=1.8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1580 280 1560 280 {lab=CKIA}
C {lab_pin.sym} 1560 280 0 0 {name=l213 sig_type=std_logic lab=CKIA}
N 1620 250 1620 230 {lab=N1}
C {lab_pin.sym} 1620 230 3 0 {name=l214 sig_type=std_logic lab=N1}
N 1620 310 1620 330 {lab=DN}
C {lab_pin.sym} 1620 330 1 0 {name=l215 sig_type=std_logic lab=DN}
N 1620 280 1650 280 {lab=VSS}
C {lab_pin.sym} 1650 280 2 0 {name=l216 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 100 0 0 {name=PT2
l=0.13u
w=3.6u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1820 100 1800 100 {lab=NCK}
C {lab_pin.sym} 1800 100 0 0 {name=l217 sig_type=std_logic lab=NCK}
N 1860 70 1860 50 {lab=DN}
C {lab_pin.sym} 1860 50 3 0 {name=l218 sig_type=std_logic lab=DN}
N 1860 130 1860 150 {lab=N3}
C {lab_pin.sym} 1860 150 1 0 {name=l219 sig_type=std_logic lab=N3}
N 1860 100 1890 100 {lab=VDD}
C {lab_pin.sym} 1890 100 2 0 {name=l220 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 280 0 0 {name=NT2
l=0.13u
w=1.8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1820 280 1800 280 {lab=CKIA}
C {lab_pin.sym} 1800 280 0 0 {name=l221 sig_type=std_logic lab=CKIA}
N 1860 250 1860 230 {lab=N3}
C {lab_pin.sym} 1860 230 3 0 {name=l222 sig_type=std_logic lab=N3}
N 1860 310 1860 330 {lab=DN}
C {lab_pin.sym} 1860 330 1 0 {name=l223 sig_type=std_logic lab=DN}
N 1860 280 1890 280 {lab=VSS}
C {lab_pin.sym} 1890 280 2 0 {name=l224 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 100 0 0 {name=PT3
l=0.13u
w=3.6u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2060 100 2040 100 {lab=NCK}
C {lab_pin.sym} 2040 100 0 0 {name=l225 sig_type=std_logic lab=NCK}
N 2100 70 2100 50 {lab=DN}
C {lab_pin.sym} 2100 50 3 0 {name=l226 sig_type=std_logic lab=DN}
N 2100 130 2100 150 {lab=N5}
C {lab_pin.sym} 2100 150 1 0 {name=l227 sig_type=std_logic lab=N5}
N 2100 100 2130 100 {lab=VDD}
C {lab_pin.sym} 2130 100 2 0 {name=l228 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 280 0 0 {name=NT3
l=0.13u
w=1.8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2060 280 2040 280 {lab=CKIB}
C {lab_pin.sym} 2040 280 0 0 {name=l229 sig_type=std_logic lab=CKIB}
N 2100 250 2100 230 {lab=N5}
C {lab_pin.sym} 2100 230 3 0 {name=l230 sig_type=std_logic lab=N5}
N 2100 310 2100 330 {lab=DN}
C {lab_pin.sym} 2100 330 1 0 {name=l231 sig_type=std_logic lab=DN}
N 2100 280 2130 280 {lab=VSS}
C {lab_pin.sym} 2130 280 2 0 {name=l232 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 100 0 0 {name=PT4
l=0.13u
w=3.6u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2300 100 2280 100 {lab=NCK}
C {lab_pin.sym} 2280 100 0 0 {name=l233 sig_type=std_logic lab=NCK}
N 2340 70 2340 50 {lab=DN}
C {lab_pin.sym} 2340 50 3 0 {name=l234 sig_type=std_logic lab=DN}
N 2340 130 2340 150 {lab=N7}
C {lab_pin.sym} 2340 150 1 0 {name=l235 sig_type=std_logic lab=N7}
N 2340 100 2370 100 {lab=VDD}
C {lab_pin.sym} 2370 100 2 0 {name=l236 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 280 0 0 {name=NT4
l=0.13u
w=1.8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2300 280 2280 280 {lab=CKIC}
C {lab_pin.sym} 2280 280 0 0 {name=l237 sig_type=std_logic lab=CKIC}
N 2340 250 2340 230 {lab=N7}
C {lab_pin.sym} 2340 230 3 0 {name=l238 sig_type=std_logic lab=N7}
N 2340 310 2340 330 {lab=DN}
C {lab_pin.sym} 2340 330 1 0 {name=l239 sig_type=std_logic lab=DN}
N 2340 280 2370 280 {lab=VSS}
C {lab_pin.sym} 2370 280 2 0 {name=l240 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 100 0 0 {name=PT5
l=0.13u
w=3.6u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2540 100 2520 100 {lab=NCK}
C {lab_pin.sym} 2520 100 0 0 {name=l241 sig_type=std_logic lab=NCK}
N 2580 70 2580 50 {lab=DN}
C {lab_pin.sym} 2580 50 3 0 {name=l242 sig_type=std_logic lab=DN}
N 2580 130 2580 150 {lab=N9}
C {lab_pin.sym} 2580 150 1 0 {name=l243 sig_type=std_logic lab=N9}
N 2580 100 2610 100 {lab=VDD}
C {lab_pin.sym} 2610 100 2 0 {name=l244 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 280 0 0 {name=NT5
l=0.13u
w=1.8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2540 280 2520 280 {lab=CKIB}
C {lab_pin.sym} 2520 280 0 0 {name=l245 sig_type=std_logic lab=CKIB}
N 2580 250 2580 230 {lab=N9}
C {lab_pin.sym} 2580 230 3 0 {name=l246 sig_type=std_logic lab=N9}
N 2580 310 2580 330 {lab=DN}
C {lab_pin.sym} 2580 330 1 0 {name=l247 sig_type=std_logic lab=DN}
N 2580 280 2610 280 {lab=VSS}
C {lab_pin.sym} 2610 280 2 0 {name=l248 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 100 0 0 {name=PT6
l=0.13u
w=3.6u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2780 100 2760 100 {lab=NCK}
C {lab_pin.sym} 2760 100 0 0 {name=l249 sig_type=std_logic lab=NCK}
N 2820 70 2820 50 {lab=DN}
C {lab_pin.sym} 2820 50 3 0 {name=l250 sig_type=std_logic lab=DN}
N 2820 130 2820 150 {lab=X}
C {lab_pin.sym} 2820 150 1 0 {name=l251 sig_type=std_logic lab=X}
N 2820 100 2850 100 {lab=VDD}
C {lab_pin.sym} 2850 100 2 0 {name=l252 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 280 0 0 {name=NT6
l=0.13u
w=1.8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2780 280 2760 280 {lab=CKI}
C {lab_pin.sym} 2760 280 0 0 {name=l253 sig_type=std_logic lab=CKI}
N 2820 250 2820 230 {lab=X}
C {lab_pin.sym} 2820 230 3 0 {name=l254 sig_type=std_logic lab=X}
N 2820 310 2820 330 {lab=DN}
C {lab_pin.sym} 2820 330 1 0 {name=l255 sig_type=std_logic lab=DN}
N 2820 280 2850 280 {lab=VSS}
C {lab_pin.sym} 2850 280 2 0 {name=l256 sig_type=std_logic lab=VSS}
T {Clock buffer} -40 440 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 540 0 0 {name=PB1
l=0.13u
w=2.0u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 540 0 540 {lab=CK}
C {lab_pin.sym} 0 540 0 0 {name=l257 sig_type=std_logic lab=CK}
N 60 510 60 490 {lab=VDD}
C {lab_pin.sym} 60 490 3 0 {name=l258 sig_type=std_logic lab=VDD}
N 60 570 60 590 {lab=NCK}
C {lab_pin.sym} 60 590 1 0 {name=l259 sig_type=std_logic lab=NCK}
N 60 540 90 540 {lab=VDD}
C {lab_pin.sym} 90 540 2 0 {name=l260 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 720 0 0 {name=NB1
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 720 0 720 {lab=CK}
C {lab_pin.sym} 0 720 0 0 {name=l261 sig_type=std_logic lab=CK}
N 60 690 60 670 {lab=NCK}
C {lab_pin.sym} 60 670 3 0 {name=l262 sig_type=std_logic lab=NCK}
N 60 750 60 770 {lab=VSS}
C {lab_pin.sym} 60 770 1 0 {name=l263 sig_type=std_logic lab=VSS}
N 60 720 90 720 {lab=VSS}
C {lab_pin.sym} 90 720 2 0 {name=l264 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 540 0 0 {name=PB2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 260 540 240 540 {lab=NCK}
C {lab_pin.sym} 240 540 0 0 {name=l265 sig_type=std_logic lab=NCK}
N 300 510 300 490 {lab=VDD}
C {lab_pin.sym} 300 490 3 0 {name=l266 sig_type=std_logic lab=VDD}
N 300 570 300 590 {lab=CKI}
C {lab_pin.sym} 300 590 1 0 {name=l267 sig_type=std_logic lab=CKI}
N 300 540 330 540 {lab=VDD}
C {lab_pin.sym} 330 540 2 0 {name=l268 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 720 0 0 {name=NB2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 260 720 240 720 {lab=NCK}
C {lab_pin.sym} 240 720 0 0 {name=l269 sig_type=std_logic lab=NCK}
N 300 690 300 670 {lab=CKI}
C {lab_pin.sym} 300 670 3 0 {name=l270 sig_type=std_logic lab=CKI}
N 300 750 300 770 {lab=VSS}
C {lab_pin.sym} 300 770 1 0 {name=l271 sig_type=std_logic lab=VSS}
N 300 720 330 720 {lab=VSS}
C {lab_pin.sym} 330 720 2 0 {name=l272 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 1140 0 0 {name=PB3
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 260 1140 240 1140 {lab=NCK}
C {lab_pin.sym} 240 1140 0 0 {name=l337 sig_type=std_logic lab=NCK}
N 300 1110 300 1090 {lab=VDD}
C {lab_pin.sym} 300 1090 3 0 {name=l338 sig_type=std_logic lab=VDD}
N 300 1170 300 1190 {lab=CKIA}
C {lab_pin.sym} 300 1190 1 0 {name=l339 sig_type=std_logic lab=CKIA}
N 300 1140 330 1140 {lab=VDD}
C {lab_pin.sym} 330 1140 2 0 {name=l340 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 1320 0 0 {name=NB3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 260 1320 240 1320 {lab=NCK}
C {lab_pin.sym} 240 1320 0 0 {name=l341 sig_type=std_logic lab=NCK}
N 300 1290 300 1270 {lab=CKIA}
C {lab_pin.sym} 300 1270 3 0 {name=l342 sig_type=std_logic lab=CKIA}
N 300 1350 300 1370 {lab=VSS}
C {lab_pin.sym} 300 1370 1 0 {name=l343 sig_type=std_logic lab=VSS}
N 300 1320 330 1320 {lab=VSS}
C {lab_pin.sym} 330 1320 2 0 {name=l344 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1140 0 0 {name=PB4
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 500 1140 480 1140 {lab=NCK}
C {lab_pin.sym} 480 1140 0 0 {name=l345 sig_type=std_logic lab=NCK}
N 540 1110 540 1090 {lab=VDD}
C {lab_pin.sym} 540 1090 3 0 {name=l346 sig_type=std_logic lab=VDD}
N 540 1170 540 1190 {lab=CKIB}
C {lab_pin.sym} 540 1190 1 0 {name=l347 sig_type=std_logic lab=CKIB}
N 540 1140 570 1140 {lab=VDD}
C {lab_pin.sym} 570 1140 2 0 {name=l348 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1320 0 0 {name=NB4
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 500 1320 480 1320 {lab=NCK}
C {lab_pin.sym} 480 1320 0 0 {name=l349 sig_type=std_logic lab=NCK}
N 540 1290 540 1270 {lab=CKIB}
C {lab_pin.sym} 540 1270 3 0 {name=l350 sig_type=std_logic lab=CKIB}
N 540 1350 540 1370 {lab=VSS}
C {lab_pin.sym} 540 1370 1 0 {name=l351 sig_type=std_logic lab=VSS}
N 540 1320 570 1320 {lab=VSS}
C {lab_pin.sym} 570 1320 2 0 {name=l352 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 1140 0 0 {name=PB5
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 740 1140 720 1140 {lab=NCK}
C {lab_pin.sym} 720 1140 0 0 {name=l353 sig_type=std_logic lab=NCK}
N 780 1110 780 1090 {lab=VDD}
C {lab_pin.sym} 780 1090 3 0 {name=l354 sig_type=std_logic lab=VDD}
N 780 1170 780 1190 {lab=CKIC}
C {lab_pin.sym} 780 1190 1 0 {name=l355 sig_type=std_logic lab=CKIC}
N 780 1140 810 1140 {lab=VDD}
C {lab_pin.sym} 810 1140 2 0 {name=l356 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1320 0 0 {name=NB5
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 740 1320 720 1320 {lab=NCK}
C {lab_pin.sym} 720 1320 0 0 {name=l357 sig_type=std_logic lab=NCK}
N 780 1290 780 1270 {lab=CKIC}
C {lab_pin.sym} 780 1270 3 0 {name=l358 sig_type=std_logic lab=CKIC}
N 780 1350 780 1370 {lab=VSS}
C {lab_pin.sym} 780 1370 1 0 {name=l359 sig_type=std_logic lab=VSS}
N 780 1320 810 1320 {lab=VSS}
C {lab_pin.sym} 810 1320 2 0 {name=l360 sig_type=std_logic lab=VSS}
T {Local CKI inverters of the transmission gate groups} 280 1040 0 0 0.4 0.4 {}
T {Tapered D driver} 560 440 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 540 0 0 {name=PD1
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 580 540 560 540 {lab=D}
C {lab_pin.sym} 560 540 0 0 {name=l273 sig_type=std_logic lab=D}
N 620 510 620 490 {lab=VDD}
C {lab_pin.sym} 620 490 3 0 {name=l274 sig_type=std_logic lab=VDD}
N 620 570 620 590 {lab=DB}
C {lab_pin.sym} 620 590 1 0 {name=l275 sig_type=std_logic lab=DB}
N 620 540 650 540 {lab=VDD}
C {lab_pin.sym} 650 540 2 0 {name=l276 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 720 0 0 {name=ND1
l=0.13u
w=0.55u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 580 720 560 720 {lab=D}
C {lab_pin.sym} 560 720 0 0 {name=l277 sig_type=std_logic lab=D}
N 620 690 620 670 {lab=DB}
C {lab_pin.sym} 620 670 3 0 {name=l278 sig_type=std_logic lab=DB}
N 620 750 620 770 {lab=VSS}
C {lab_pin.sym} 620 770 1 0 {name=l279 sig_type=std_logic lab=VSS}
N 620 720 650 720 {lab=VSS}
C {lab_pin.sym} 650 720 2 0 {name=l280 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 540 0 0 {name=PD2
l=0.13u
w=6.0u
ng=5
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 820 540 800 540 {lab=DB}
C {lab_pin.sym} 800 540 0 0 {name=l281 sig_type=std_logic lab=DB}
N 860 510 860 490 {lab=VDD}
C {lab_pin.sym} 860 490 3 0 {name=l282 sig_type=std_logic lab=VDD}
N 860 570 860 590 {lab=DM}
C {lab_pin.sym} 860 590 1 0 {name=l283 sig_type=std_logic lab=DM}
N 860 540 890 540 {lab=VDD}
C {lab_pin.sym} 890 540 2 0 {name=l284 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 720 0 0 {name=ND2
l=0.13u
w=3.0u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 820 720 800 720 {lab=DB}
C {lab_pin.sym} 800 720 0 0 {name=l285 sig_type=std_logic lab=DB}
N 860 690 860 670 {lab=DM}
C {lab_pin.sym} 860 670 3 0 {name=l286 sig_type=std_logic lab=DM}
N 860 750 860 770 {lab=VSS}
C {lab_pin.sym} 860 770 1 0 {name=l287 sig_type=std_logic lab=VSS}
N 860 720 890 720 {lab=VSS}
C {lab_pin.sym} 890 720 2 0 {name=l288 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 540 0 0 {name=PD3
l=0.13u
w=18.0u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1060 540 1040 540 {lab=DM}
C {lab_pin.sym} 1040 540 0 0 {name=l289 sig_type=std_logic lab=DM}
N 1100 510 1100 490 {lab=VDD}
C {lab_pin.sym} 1100 490 3 0 {name=l290 sig_type=std_logic lab=VDD}
N 1100 570 1100 590 {lab=DN}
C {lab_pin.sym} 1100 590 1 0 {name=l291 sig_type=std_logic lab=DN}
N 1100 540 1130 540 {lab=VDD}
C {lab_pin.sym} 1130 540 2 0 {name=l292 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 720 0 0 {name=ND3
l=0.13u
w=9.04u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1060 720 1040 720 {lab=DM}
C {lab_pin.sym} 1040 720 0 0 {name=l293 sig_type=std_logic lab=DM}
N 1100 690 1100 670 {lab=DN}
C {lab_pin.sym} 1100 670 3 0 {name=l294 sig_type=std_logic lab=DN}
N 1100 750 1100 770 {lab=VSS}
C {lab_pin.sym} 1100 770 1 0 {name=l295 sig_type=std_logic lab=VSS}
N 1100 720 1130 720 {lab=VSS}
C {lab_pin.sym} 1130 720 2 0 {name=l296 sig_type=std_logic lab=VSS}
T {Keeper on X (on while CK is low)} 1360 440 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 540 0 0 {name=PK4
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1380 540 1360 540 {lab=CKI}
C {lab_pin.sym} 1360 540 0 0 {name=l297 sig_type=std_logic lab=CKI}
N 1420 510 1420 490 {lab=VDD}
C {lab_pin.sym} 1420 490 3 0 {name=l298 sig_type=std_logic lab=VDD}
N 1420 570 1420 590 {lab=kp3}
C {lab_pin.sym} 1420 590 1 0 {name=l299 sig_type=std_logic lab=kp3}
N 1420 540 1450 540 {lab=VDD}
C {lab_pin.sym} 1450 540 2 0 {name=l300 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 540 0 0 {name=PK3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1620 540 1600 540 {lab=Q}
C {lab_pin.sym} 1600 540 0 0 {name=l301 sig_type=std_logic lab=Q}
N 1660 510 1660 490 {lab=kp3}
C {lab_pin.sym} 1660 490 3 0 {name=l302 sig_type=std_logic lab=kp3}
N 1660 570 1660 590 {lab=kp2}
C {lab_pin.sym} 1660 590 1 0 {name=l303 sig_type=std_logic lab=kp2}
N 1660 540 1690 540 {lab=VDD}
C {lab_pin.sym} 1690 540 2 0 {name=l304 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 540 0 0 {name=PK2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1860 540 1840 540 {lab=Q}
C {lab_pin.sym} 1840 540 0 0 {name=l305 sig_type=std_logic lab=Q}
N 1900 510 1900 490 {lab=kp2}
C {lab_pin.sym} 1900 490 3 0 {name=l306 sig_type=std_logic lab=kp2}
N 1900 570 1900 590 {lab=kp1}
C {lab_pin.sym} 1900 590 1 0 {name=l307 sig_type=std_logic lab=kp1}
N 1900 540 1930 540 {lab=VDD}
C {lab_pin.sym} 1930 540 2 0 {name=l308 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 540 0 0 {name=PK1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2100 540 2080 540 {lab=Q}
C {lab_pin.sym} 2080 540 0 0 {name=l309 sig_type=std_logic lab=Q}
N 2140 510 2140 490 {lab=kp1}
C {lab_pin.sym} 2140 490 3 0 {name=l310 sig_type=std_logic lab=kp1}
N 2140 570 2140 590 {lab=X}
C {lab_pin.sym} 2140 590 1 0 {name=l311 sig_type=std_logic lab=X}
N 2140 540 2170 540 {lab=VDD}
C {lab_pin.sym} 2170 540 2 0 {name=l312 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 720 0 0 {name=NK4
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1380 720 1360 720 {lab=NCK}
C {lab_pin.sym} 1360 720 0 0 {name=l313 sig_type=std_logic lab=NCK}
N 1420 690 1420 670 {lab=kn3}
C {lab_pin.sym} 1420 670 3 0 {name=l314 sig_type=std_logic lab=kn3}
N 1420 750 1420 770 {lab=VSS}
C {lab_pin.sym} 1420 770 1 0 {name=l315 sig_type=std_logic lab=VSS}
N 1420 720 1450 720 {lab=VSS}
C {lab_pin.sym} 1450 720 2 0 {name=l316 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 720 0 0 {name=NK3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1620 720 1600 720 {lab=Q}
C {lab_pin.sym} 1600 720 0 0 {name=l317 sig_type=std_logic lab=Q}
N 1660 690 1660 670 {lab=kn2}
C {lab_pin.sym} 1660 670 3 0 {name=l318 sig_type=std_logic lab=kn2}
N 1660 750 1660 770 {lab=kn3}
C {lab_pin.sym} 1660 770 1 0 {name=l319 sig_type=std_logic lab=kn3}
N 1660 720 1690 720 {lab=VSS}
C {lab_pin.sym} 1690 720 2 0 {name=l320 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 720 0 0 {name=NK2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1860 720 1840 720 {lab=Q}
C {lab_pin.sym} 1840 720 0 0 {name=l321 sig_type=std_logic lab=Q}
N 1900 690 1900 670 {lab=kn1}
C {lab_pin.sym} 1900 670 3 0 {name=l322 sig_type=std_logic lab=kn1}
N 1900 750 1900 770 {lab=kn2}
C {lab_pin.sym} 1900 770 1 0 {name=l323 sig_type=std_logic lab=kn2}
N 1900 720 1930 720 {lab=VSS}
C {lab_pin.sym} 1930 720 2 0 {name=l324 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 720 0 0 {name=NK1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2100 720 2080 720 {lab=Q}
C {lab_pin.sym} 2080 720 0 0 {name=l325 sig_type=std_logic lab=Q}
N 2140 690 2140 670 {lab=X}
C {lab_pin.sym} 2140 670 3 0 {name=l326 sig_type=std_logic lab=X}
N 2140 750 2140 770 {lab=kn1}
C {lab_pin.sym} 2140 770 1 0 {name=l327 sig_type=std_logic lab=kn1}
N 2140 720 2170 720 {lab=VSS}
C {lab_pin.sym} 2170 720 2 0 {name=l328 sig_type=std_logic lab=VSS}
T {Output} 2360 440 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 540 0 0 {name=PQ
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2380 540 2360 540 {lab=X}
C {lab_pin.sym} 2360 540 0 0 {name=l329 sig_type=std_logic lab=X}
N 2420 510 2420 490 {lab=VDD}
C {lab_pin.sym} 2420 490 3 0 {name=l330 sig_type=std_logic lab=VDD}
N 2420 570 2420 590 {lab=Q}
C {lab_pin.sym} 2420 590 1 0 {name=l331 sig_type=std_logic lab=Q}
N 2420 540 2450 540 {lab=VDD}
C {lab_pin.sym} 2450 540 2 0 {name=l332 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 720 0 0 {name=NQ
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2380 720 2360 720 {lab=X}
C {lab_pin.sym} 2360 720 0 0 {name=l333 sig_type=std_logic lab=X}
N 2420 690 2420 670 {lab=Q}
C {lab_pin.sym} 2420 670 3 0 {name=l334 sig_type=std_logic lab=Q}
N 2420 750 2420 770 {lab=VSS}
C {lab_pin.sym} 2420 770 1 0 {name=l335 sig_type=std_logic lab=VSS}
N 2420 720 2450 720 {lab=VSS}
C {lab_pin.sym} 2450 720 2 0 {name=l336 sig_type=std_logic lab=VSS}
C {opin.sym} 2800 540 0 0 {name=p1 lab=Q}
C {ipin.sym} 2800 580 0 0 {name=p2 lab=D}
C {ipin.sym} 2800 620 0 0 {name=p3 lab=CK}
C {iopin.sym} 2800 660 0 0 {name=p4 lab=VDD}
C {iopin.sym} 2800 700 0 0 {name=p5 lab=VSS}
