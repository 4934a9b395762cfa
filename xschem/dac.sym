v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 -80 140 80 140 {}
L 4 -80 -140 -80 140 {}
L 4 80 -140 80 140 {}
L 4 -100 -120 -80 -120 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
L 4 -100 120 -80 120 {}
L 4 80 -120 100 -120 {}
L 4 80 -100 100 -100 {}
L 4 80 -80 100 -80 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=VDD dir=inout}
B 5 -102.5 -102.5 -97.5 -97.5 {name=VSS dir=inout}
B 5 -102.5 -82.5 -97.5 -77.5 {name=VREFP dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VREFN dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=D dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=DB dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=SEL dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=SELB dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=CA dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=CAB dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=CB dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=CBB dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=CKO dir=in}
B 5 97.5 -122.5 102.5 -117.5 {name=XA1P dir=out}
B 5 97.5 -102.5 102.5 -97.5 {name=XA1N dir=out}
B 5 97.5 -82.5 102.5 -77.5 {name=XA2P dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=XA2N dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=XB1P dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=XB1N dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=XB2P dir=out}
B 5 97.5 17.5 102.5 22.5 {name=XB2N dir=out}
B 5 97.5 37.5 102.5 42.5 {name=BS dir=out}
T {VDD} -75 -125 0 0 0.12 0.12 {}
T {VSS} -75 -105 0 0 0.12 0.12 {}
T {VREFP} -75 -85 0 0 0.12 0.12 {}
T {VREFN} -75 -65 0 0 0.12 0.12 {}
T {D} -75 -45 0 0 0.12 0.12 {}
T {DB} -75 -25 0 0 0.12 0.12 {}
T {SEL} -75 -5 0 0 0.12 0.12 {}
T {SELB} -75 15 0 0 0.12 0.12 {}
T {CA} -75 35 0 0 0.12 0.12 {}
T {CAB} -75 55 0 0 0.12 0.12 {}
T {CB} -75 75 0 0 0.12 0.12 {}
T {CBB} -75 95 0 0 0.12 0.12 {}
T {CKO} -75 115 0 0 0.12 0.12 {}
T {XA1P} 75 -125 0 1 0.12 0.12 {}
T {XA1N} 75 -105 0 1 0.12 0.12 {}
T {XA2P} 75 -85 0 1 0.12 0.12 {}
T {XA2N} 75 -65 0 1 0.12 0.12 {}
T {XB1P} 75 -45 0 1 0.12 0.12 {}
T {XB1N} 75 -25 0 1 0.12 0.12 {}
T {XB2P} 75 -5 0 1 0.12 0.12 {}
T {XB2N} 75 15 0 1 0.12 0.12 {}
T {BS} 75 35 0 1 0.12 0.12 {}
T {@symname} -40 -160 0 0 0.2 0.2 {}
T {@name} -40 145 0 0 0.2 0.2 {}
