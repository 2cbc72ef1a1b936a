v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 200 80 200 {}
L 4 -80 -20 -80 200 {}
L 4 80 -20 80 200 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdda dir=inout}
L 7 -100 0 -80 0 {}
T {vdda} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vssa dir=inout}
L 7 -100 20 -80 20 {}
T {vssa} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vddd dir=inout}
L 7 -100 40 -80 40 {}
T {vddd} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=vssd dir=inout}
L 7 -100 60 -80 60 {}
T {vssd} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=bus dir=inout}
L 7 -100 80 -80 80 {}
T {bus} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=dump dir=in}
L 7 -100 100 -80 100 {}
T {dump} -75 94 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=vbp dir=in}
L 7 -100 120 -80 120 {}
T {vbp} -75 114 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=ibcas dir=inout}
L 7 -100 140 -80 140 {}
T {ibcas} -75 134 0 0 0.15 0.15 {}
T {@symname} 0 -45 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 205 0 0 0.2 0.2 {hcenter=true}
