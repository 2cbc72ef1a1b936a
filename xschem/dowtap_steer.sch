v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p0 lab=vddd}
C {iopin.sym} -400 -570 0 0 {name=p1 lab=vssa}
C {iopin.sym} -400 -540 0 0 {name=p2 lab=q}
C {iopin.sym} -400 -510 0 0 {name=p3 lab=sump}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=sumn}
C {ipin.sym} -400 -450 0 0 {name=p5 lab=p}
C {ipin.sym} -400 -420 0 0 {name=p6 lab=n}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MP l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=sump}
C {lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -20 0 0 0 {name=l4 sig_type=std_logic lab=p}
T {1.3 kOhm like the bus switch, 0.3u for ss_cold overdrive} 90 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MN l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l5 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 250 0 1 {name=l6 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 20 220 0 1 {name=l7 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -20 220 0 0 {name=l8 sig_type=std_logic lab=n}
T {same as MP so both sides inject alike} 90 180 0 0 0.2 0.2 {}
