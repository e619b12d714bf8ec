v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 -40 -20 {}
L 4 -60 20 -40 20 {}
L 4 40 -20 60 -20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -40 -60 40 -60 {}
L 4 40 -60 40 60 {}
L 4 40 60 -40 60 {}
L 4 -40 60 -40 -60 {}
L 4 -40 12 -32 20 {}
L 4 -32 20 -40 28 {}
B 5 57.5 -22.5 62.5 -17.5 {name=Q dir=out}
B 5 -62.5 -22.5 -57.5 -17.5 {name=D dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=CK dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} -40 -100 0 0 0.2 0.2 {}
T {@name} -40 90 0 0 0.2 0.2 {}
T {P-DICE} -25 -50 0 0 0.2 0.2 {}
T {D} -35 -30 0 0 0.2 0.2 {}
T {CK} -28 10 0 0 0.2 0.2 {}
T {Q} 35 -30 0 1 0.2 0.2 {}
T {VDD} 5 -75 0 0 0.15 0.15 {}
T {VSS} 5 62 0 0 0.15 0.15 {}
