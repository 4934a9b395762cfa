v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -80 70 -80 {}
L 4 -70 80 70 80 {}
L 4 -70 -80 -70 80 {}
L 4 70 -80 70 80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -90 -60 -70 -60 {}
L 4 -90 -40 -70 -40 {}
L 4 -90 -10 -70 -10 {}
L 4 -90 10 -70 10 {}
L 4 -90 40 -70 40 {}
L 4 -90 60 -70 60 {}
L 4 -20 80 -20 100 {}
L 4 70 -20 90 -20 {}
L 4 70 20 90 20 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -92.5 -62.5 -87.5 -57.5 {name=INAP dir=in}
B 5 -92.5 -42.5 -87.5 -37.5 {name=INAN dir=in}
B 5 -92.5 -12.5 -87.5 -7.5 {name=INBP dir=in}
B 5 -92.5 7.5 -87.5 12.5 {name=INBN dir=in}
B 5 -92.5 37.5 -87.5 42.5 {name=SEL dir=in}
B 5 -92.5 57.5 -87.5 62.5 {name=SELB dir=in}
B 5 -22.5 97.5 -17.5 102.5 {name=CK dir=in}
B 5 87.5 -22.5 92.5 -17.5 {name=Q dir=out}
B 5 87.5 17.5 92.5 22.5 {name=QB dir=out}
T {@symname} -40 -115 0 0 0.2 0.2 {}
T {@name} 10 85 0 0 0.2 0.2 {}
T {INAP} -65 -67 0 0 0.12 0.12 {}
T {INAN} -65 -47 0 0 0.12 0.12 {}
T {INBP} -65 -17 0 0 0.12 0.12 {}
T {INBN} -65 3 0 0 0.12 0.12 {}
T {SEL} -65 33 0 0 0.12 0.12 {}
T {SELB} -65 53 0 0 0.12 0.12 {}
T {CK} -27 65 0 0 0.12 0.12 {}
T {Q} 55 -27 0 0 0.12 0.12 {}
T {QB} 50 13 0 0 0.12 0.12 {}
T {VDD} 5 -77 0 0 0.12 0.12 {}
T {VSS} 5 67 0 0 0.12 0.12 {}
