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
L 4 -60 100 60 100 {}
L 4 -60 -20 -60 100 {}
L 4 60 -20 60 100 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdda dir=inout}
L 7 -80 0 -60 0 {}
T {vdda} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vssa dir=inout}
L 7 -80 20 -60 20 {}
T {vssa} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=sum dir=inout}
L 7 -80 40 -60 40 {}
T {sum} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=out dir=inout}
L 7 -80 60 -60 60 {}
T {out} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=rng dir=in}
L 7 -80 80 -60 80 {}
T {rng} -55 74 0 0 0.15 0.15 {}
T {@symname} 0 -40 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 105 0 0 0.2 0.2 {hcenter=true}
