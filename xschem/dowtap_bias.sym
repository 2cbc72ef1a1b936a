v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 160 60 160 {}
L 4 -60 -20 -60 160 {}
L 4 60 -20 60 160 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdda dir=inout}
L 7 -80 0 -60 0 {}
T {vdda} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vssa dir=inout}
L 7 -80 20 -60 20 {}
T {vssa} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=rng dir=in}
L 7 -80 40 -60 40 {}
T {rng} -55 34 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=vbp dir=out}
L 7 80 0 60 0 {}
T {vbp} 55 -6 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=ibconv dir=out}
L 7 80 20 60 20 {}
T {ibconv} 55 14 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=ibmid dir=out}
L 7 80 40 60 40 {}
T {ibmid} 55 34 0 1 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=ibamp dir=out}
L 7 80 60 60 60 {}
T {ibamp} 55 54 0 1 0.15 0.15 {}
B 5 77.5 77.5 82.5 82.5 {name=ibcmi dir=out}
L 7 80 80 60 80 {}
T {ibcmi} 55 74 0 1 0.15 0.15 {}
B 5 77.5 97.5 82.5 102.5 {name=ibcas dir=out}
L 7 80 100 60 100 {}
T {ibcas} 55 94 0 1 0.15 0.15 {}
B 5 77.5 117.5 82.5 122.5 {name=vsum dir=out}
L 7 80 120 60 120 {}
T {vsum} 55 114 0 1 0.15 0.15 {}
B 5 77.5 137.5 82.5 142.5 {name=bra dir=out}
L 7 80 140 60 140 {}
T {bra} 55 134 0 1 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=brb dir=in}
L 7 -80 60 -60 60 {}
T {brb} -55 54 0 0 0.15 0.15 {}
T {@symname} 0 165 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -40 0 0 0.2 0.2 {hcenter=true}
