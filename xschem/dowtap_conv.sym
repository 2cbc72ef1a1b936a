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
L 4 -60 120 60 120 {}
L 4 -60 -20 -60 120 {}
L 4 60 -20 60 120 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdda dir=inout}
L 7 -80 0 -60 0 {}
T {vdda} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vssa dir=inout}
L 7 -80 20 -60 20 {}
T {vssa} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=iin dir=inout}
L 7 -80 40 -60 40 {}
T {iin} -55 34 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=iout dir=out}
L 7 80 0 60 0 {}
T {iout} 55 -6 0 1 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=ibconv dir=inout}
L 7 -80 60 -60 60 {}
T {ibconv} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=ibmid dir=inout}
L 7 -80 80 -60 80 {}
T {ibmid} -55 74 0 0 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=rga dir=out}
L 7 80 20 60 20 {}
T {rga} 55 14 0 1 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=rgb dir=in}
L 7 -80 100 -60 100 {}
T {rgb} -55 94 0 0 0.15 0.15 {}
T {@symname} 0 125 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -40 0 0 0.2 0.2 {hcenter=true}
