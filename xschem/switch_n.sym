v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 -40 30 40 30 {}
L 4 -40 -30 -40 30 {}
L 4 40 -30 40 30 {}
L 4 -60 -10 -40 -10 {}
L 4 40 -10 60 -10 {}
L 4 0 -50 0 -30 {}
L 4 0 30 0 50 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=A dir=inout}
B 5 57.5 -12.5 62.5 -7.5 {name=B dir=inout}
B 5 -2.5 -52.5 2.5 -47.5 {name=G dir=in}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
T {@symname} -35 -25 0 0 0.2 0.2 {}
T {@name} -35 5 0 0 0.2 0.2 {}
