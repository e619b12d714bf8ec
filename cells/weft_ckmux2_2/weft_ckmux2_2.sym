v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 -40 -40 {}
L 4 -60 0 -40 0 {}
L 4 -60 60 0 60 {}
L 4 0 30 0 60 {}
L 4 40 0 60 0 {}
L 4 20 -80 20 -30 {}
L 4 20 25 20 100 {}
L 4 -40 -60 -40 40 {}
L 4 -40 40 40 20 {}
L 4 40 -20 40 20 {}
L 4 -40 -60 40 -20 {}
B 5 57.5 -2.5 62.5 2.5 {name=X dir=out}
B 5 -62.5 -42.5 -57.5 -37.5 {name=A0 dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=A1 dir=in}
B 5 -62.5 57.5 -57.5 62.5 {name=S dir=in}
B 5 17.5 -82.5 22.5 -77.5 {name=VDD dir=inout}
B 5 17.5 97.5 22.5 102.5 {name=VSS dir=inout}
T {@symname} -40 -100 0 0 0.2 0.2 {}
T {@name} -40 110 0 0 0.2 0.2 {}
T {A0} -35 -50 0 0 0.2 0.2 {}
T {A1} -35 -10 0 0 0.2 0.2 {}
T {S} -55 45 0 0 0.2 0.2 {}
T {X} 35 -10 0 1 0.2 0.2 {}
T {VDD} 25 -75 0 0 0.15 0.15 {}
T {VSS} 25 80 0 0 0.15 0.15 {}
