v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p0 lab=vdda}
C {iopin.sym} -400 -570 0 0 {name=p1 lab=vssa}
C {iopin.sym} -400 -540 0 0 {name=p2 lab=bus}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=bus}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -20 0 0 0 {name=l4 sig_type=std_logic lab=vssa}
T {off, loads the bus like a bus switch} 90 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MJC l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l5 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 250 0 1 {name=l6 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 220 0 1 {name=l7 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 220 0 0 {name=l8 sig_type=std_logic lab=vdda}
T {off, loads q as in a cell} 90 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MMC l=0.3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l9 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 470 0 1 {name=l10 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 440 0 1 {name=l11 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -20 440 0 0 {name=l12 sig_type=std_logic lab=vssa}
T {off, loads q as in a cell} 90 400 0 0 0.2 0.2 {}
