v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -20 80 -20 {}
L 4 -80 10 -60 10 {}
L 4 -80 30 -60 30 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=IN dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=OUT dir=inout}
B 5 -82.5 7.5 -77.5 12.5 {name=PH dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=PHB dir=in}
T {@symname} -30 -75 0 0 0.2 0.2 {}
T {@name} 10 45 0 0 0.2 0.2 {}
T {IN} -55 -27 0 0 0.12 0.12 {}
T {OUT} 35 -27 0 0 0.12 0.12 {}
T {PH} -55 3 0 0 0.12 0.12 {}
T {PHB} -55 23 0 0 0.12 0.12 {}
T {VDD} 5 -37 0 0 0.12 0.12 {}
T {VSS} 5 27 0 0 0.12 0.12 {}
