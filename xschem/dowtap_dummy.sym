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
L 4 -80 60 80 60 {}
L 4 -80 -20 -80 60 {}
L 4 80 -20 80 60 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdda dir=inout}
L 7 -100 0 -80 0 {}
T {vdda} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vssa dir=inout}
L 7 -100 20 -80 20 {}
T {vssa} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=bus dir=inout}
L 7 -100 40 -80 40 {}
T {bus} -75 34 0 0 0.15 0.15 {}
T {@symname} 0 -45 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 65 0 0 0.2 0.2 {hcenter=true}
