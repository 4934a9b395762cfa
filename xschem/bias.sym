v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
L 4 -80 -60 -60 -60 {}
T {VDD} -55 -65 0 0 0.12 0.12 {}
L 4 -80 -40 -60 -40 {}
T {VSS} -55 -45 0 0 0.12 0.12 {}
L 4 -80 -20 -60 -20 {}
T {IBIAS} -55 -25 0 0 0.12 0.12 {}
L 4 -80 0 -60 0 {}
T {EN} -55 -5 0 0 0.12 0.12 {}
L 4 -80 20 -60 20 {}
T {MODE} -55 15 0 0 0.12 0.12 {}
L 4 60 -60 80 -60 {}
T {VBP1} 55 -65 0 1 0.12 0.12 {}
L 4 60 -40 80 -40 {}
T {VBN1} 55 -45 0 1 0.12 0.12 {}
L 4 60 -20 80 -20 {}
T {VBP2} 55 -25 0 1 0.12 0.12 {}
L 4 60 0 80 0 {}
T {VBN2} 55 -5 0 1 0.12 0.12 {}
L 4 60 20 80 20 {}
T {VBPC} 55 15 0 1 0.12 0.12 {}
L 4 60 40 80 40 {}
T {VBNC} 55 35 0 1 0.12 0.12 {}
L 4 60 60 80 60 {}
T {VCMI} 55 55 0 1 0.12 0.12 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=VDD dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VSS dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=IBIAS dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=EN dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=MODE dir=in}
B 5 77.5 -62.5 82.5 -57.5 {name=VBP1 dir=out}
B 5 77.5 -42.5 82.5 -37.5 {name=VBN1 dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=VBP2 dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=VBN2 dir=out}
B 5 77.5 17.5 82.5 22.5 {name=VBPC dir=out}
B 5 77.5 37.5 82.5 42.5 {name=VBNC dir=out}
B 5 77.5 57.5 82.5 62.5 {name=VCMI dir=out}
T {@symname} -55 -100 0 0 0.2 0.2 {}
T {@name} -55 85 0 0 0.2 0.2 {}
