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
B 5 -82.5 37.5 -77.5 42.5 {name=sump dir=inout}
L 7 -80 40 -60 40 {}
T {sump} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=sumn dir=inout}
L 7 -80 60 -60 60 {}
T {sumn} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=vsum dir=in}
L 7 -80 80 -60 80 {}
T {vsum} -55 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=ibcmi dir=inout}
L 7 -80 100 -60 100 {}
T {ibcmi} -55 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=loopout dir=out}
L 7 -80 120 -60 120 {}
T {loopout} -55 114 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=loopin dir=in}
L 7 -80 140 -60 140 {}
T {loopin} -55 134 0 0 0.15 0.15 {}
T {@symname} 0 -40 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 165 0 0 0.2 0.2 {hcenter=true}
