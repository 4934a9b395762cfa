v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -240 80 -240 {}
L 4 -80 240 80 240 {}
L 4 -80 -240 -80 240 {}
L 4 80 -240 80 240 {}
L 4 -100 -220 -80 -220 {}
L 4 -100 -200 -80 -200 {}
L 4 -100 -180 -80 -180 {}
L 4 -100 -160 -80 -160 {}
L 4 -100 -140 -80 -140 {}
L 4 -100 -120 -80 -120 {}
L 4 80 -220 100 -220 {}
L 4 80 -200 100 -200 {}
L 4 80 -180 100 -180 {}
L 4 80 -160 100 -160 {}
L 4 80 -140 100 -140 {}
L 4 80 -120 100 -120 {}
L 4 80 -100 100 -100 {}
L 4 80 -80 100 -80 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 80 60 100 60 {}
L 4 80 80 100 80 {}
L 4 80 100 100 100 {}
L 4 80 120 100 120 {}
L 4 80 140 100 140 {}
L 4 80 160 100 160 {}
L 4 80 180 100 180 {}
L 4 80 200 100 200 {}
L 4 80 220 100 220 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -222.5 -97.5 -217.5 {name=VDD dir=inout}
B 5 -102.5 -202.5 -97.5 -197.5 {name=VSS dir=inout}
B 5 -102.5 -182.5 -97.5 -177.5 {name=CLK dir=in}
B 5 -102.5 -162.5 -97.5 -157.5 {name=EN dir=in}
B 5 -102.5 -142.5 -97.5 -137.5 {name=RSTI dir=in}
B 5 -102.5 -122.5 -97.5 -117.5 {name=VALIDI dir=in}
B 5 97.5 -222.5 102.5 -217.5 {name=P1 dir=out}
B 5 97.5 -202.5 102.5 -197.5 {name=P1B dir=out}
B 5 97.5 -182.5 102.5 -177.5 {name=P1E dir=out}
B 5 97.5 -162.5 102.5 -157.5 {name=P1EB dir=out}
B 5 97.5 -142.5 102.5 -137.5 {name=P2 dir=out}
B 5 97.5 -122.5 102.5 -117.5 {name=P2B dir=out}
B 5 97.5 -102.5 102.5 -97.5 {name=P2E dir=out}
B 5 97.5 -82.5 102.5 -77.5 {name=P2EB dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=SEL dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=SELB dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=CA dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=CAB dir=out}
B 5 97.5 17.5 102.5 22.5 {name=CB dir=out}
B 5 97.5 37.5 102.5 42.5 {name=CBB dir=out}
B 5 97.5 57.5 102.5 62.5 {name=IA0 dir=out}
B 5 97.5 77.5 102.5 82.5 {name=IA1 dir=out}
B 5 97.5 97.5 102.5 102.5 {name=IB0 dir=out}
B 5 97.5 117.5 102.5 122.5 {name=IB1 dir=out}
B 5 97.5 137.5 102.5 142.5 {name=CKC dir=out}
B 5 97.5 157.5 102.5 162.5 {name=CKO dir=out}
B 5 97.5 177.5 102.5 182.5 {name=RST dir=out}
B 5 97.5 197.5 102.5 202.5 {name=RSTB dir=out}
B 5 97.5 217.5 102.5 222.5 {name=VALID dir=out}
B 5 -102.5 -102.5 -97.5 -97.5 {name=CHOPA dir=out}
B 5 -102.5 -82.5 -97.5 -77.5 {name=CHOPAB dir=out}
B 5 -102.5 -62.5 -97.5 -57.5 {name=CHOPB dir=out}
B 5 -102.5 -42.5 -97.5 -37.5 {name=CHOPBB dir=out}
T {VDD} -75 -225 0 0 0.12 0.12 {}
T {VSS} -75 -205 0 0 0.12 0.12 {}
T {CLK} -75 -185 0 0 0.12 0.12 {}
T {EN} -75 -165 0 0 0.12 0.12 {}
T {RSTI} -75 -145 0 0 0.12 0.12 {}
T {VALIDI} -75 -125 0 0 0.12 0.12 {}
T {P1} 75 -225 0 1 0.12 0.12 {}
T {P1B} 75 -205 0 1 0.12 0.12 {}
T {P1E} 75 -185 0 1 0.12 0.12 {}
T {P1EB} 75 -165 0 1 0.12 0.12 {}
T {P2} 75 -145 0 1 0.12 0.12 {}
T {P2B} 75 -125 0 1 0.12 0.12 {}
T {P2E} 75 -105 0 1 0.12 0.12 {}
T {P2EB} 75 -85 0 1 0.12 0.12 {}
T {SEL} 75 -65 0 1 0.12 0.12 {}
T {SELB} 75 -45 0 1 0.12 0.12 {}
T {CA} 75 -25 0 1 0.12 0.12 {}
T {CAB} 75 -5 0 1 0.12 0.12 {}
T {CB} 75 15 0 1 0.12 0.12 {}
T {CBB} 75 35 0 1 0.12 0.12 {}
T {IA0} 75 55 0 1 0.12 0.12 {}
T {IA1} 75 75 0 1 0.12 0.12 {}
T {IB0} 75 95 0 1 0.12 0.12 {}
T {IB1} 75 115 0 1 0.12 0.12 {}
T {CKC} 75 135 0 1 0.12 0.12 {}
T {CKO} 75 155 0 1 0.12 0.12 {}
T {RST} 75 175 0 1 0.12 0.12 {}
T {RSTB} 75 195 0 1 0.12 0.12 {}
T {VALID} 75 215 0 1 0.12 0.12 {}
T {@symname} -40 -260 0 0 0.2 0.2 {}
T {@name} -40 245 0 0 0.2 0.2 {}
T {CHOPA} -75 -105 0 0 0.12 0.12 {}
T {CHOPAB} -75 -85 0 0 0.12 0.12 {}
T {CHOPB} -75 -65 0 0 0.12 0.12 {}
T {CHOPBB} -75 -45 0 0 0.12 0.12 {}
