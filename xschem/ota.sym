v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -160 60 -160 {}
L 4 -60 160 60 160 {}
L 4 -60 -160 -60 160 {}
L 4 60 -160 60 160 {}
L 4 -80 -140 -60 -140 {}
T {VDD} -55 -145 0 0 0.12 0.12 {}
L 4 -80 -120 -60 -120 {}
T {VSS} -55 -125 0 0 0.12 0.12 {}
L 4 -80 -100 -60 -100 {}
T {INP} -55 -105 0 0 0.12 0.12 {}
L 4 -80 -80 -60 -80 {}
T {INN} -55 -85 0 0 0.12 0.12 {}
L 4 60 -140 80 -140 {}
T {OUTP} 55 -145 0 1 0.12 0.12 {}
L 4 60 -120 80 -120 {}
T {OUTN} 55 -125 0 1 0.12 0.12 {}
L 4 -80 -60 -60 -60 {}
T {VCM} -55 -65 0 0 0.12 0.12 {}
L 4 -80 -40 -60 -40 {}
T {VBP} -55 -45 0 0 0.12 0.12 {}
L 4 -80 -20 -60 -20 {}
T {VBN} -55 -25 0 0 0.12 0.12 {}
L 4 -80 0 -60 0 {}
T {VBPC} -55 -5 0 0 0.12 0.12 {}
L 4 -80 20 -60 20 {}
T {VBNC} -55 15 0 0 0.12 0.12 {}
L 4 -80 40 -60 40 {}
T {CH} -55 35 0 0 0.12 0.12 {}
L 4 -80 60 -60 60 {}
T {CHB} -55 55 0 0 0.12 0.12 {}
L 4 -80 80 -60 80 {}
T {P1} -55 75 0 0 0.12 0.12 {}
L 4 -80 100 -60 100 {}
T {P1B} -55 95 0 0 0.12 0.12 {}
L 4 -80 120 -60 120 {}
T {P2} -55 115 0 0 0.12 0.12 {}
L 4 -80 140 -60 140 {}
T {P2B} -55 135 0 0 0.12 0.12 {}
B 5 -82.5 -142.5 -77.5 -137.5 {name=VDD dir=inout}
B 5 -82.5 -122.5 -77.5 -117.5 {name=VSS dir=inout}
B 5 -82.5 -102.5 -77.5 -97.5 {name=INP dir=in}
B 5 -82.5 -82.5 -77.5 -77.5 {name=INN dir=in}
B 5 77.5 -142.5 82.5 -137.5 {name=OUTP dir=out}
B 5 77.5 -122.5 82.5 -117.5 {name=OUTN dir=out}
B 5 -82.5 -62.5 -77.5 -57.5 {name=VCM dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VBP dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VBN dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=VBPC dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=VBNC dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=CH dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=CHB dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=P1 dir=in}
B 5 -82.5 97.5 -77.5 102.5 {name=P1B dir=in}
B 5 -82.5 117.5 -77.5 122.5 {name=P2 dir=in}
B 5 -82.5 137.5 -77.5 142.5 {name=P2B dir=in}
B 5 77.5 97.5 82.5 102.5 {name=RST dir=in}
B 5 77.5 117.5 82.5 122.5 {name=RSTB dir=in}
L 4 60 100 80 100 {}
T {RST} 55 95 0 1 0.12 0.12 {}
L 4 60 120 80 120 {}
T {RSTB} 55 115 0 1 0.12 0.12 {}
T {@symname} -55 -180 0 0 0.2 0.2 {}
T {@name} -55 165 0 0 0.2 0.2 {}
