v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p0 lab=vdda}
C {iopin.sym} -400 -570 0 0 {name=p1 lab=vssa}
C {iopin.sym} -400 -540 0 0 {name=p2 lab=bus}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MJ l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 0 0 0 {name=l4 sig_type=std_logic lab=vdda}
T {as the cell J source, off} 90 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MJC l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l5 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 250 0 1 {name=l6 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 220 0 1 {name=l7 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 220 0 0 {name=l8 sig_type=std_logic lab=vdda}
T {as the cell J cascode, off} 90 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MC l=0.5u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l9 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 470 0 1 {name=l10 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 440 0 1 {name=l11 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -20 440 0 0 {name=l12 sig_type=std_logic lab=vssa}
T {as the memory cascode, off} 90 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MM l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l13 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 690 0 1 {name=l14 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 660 0 1 {name=l15 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -20 660 0 0 {name=l16 sig_type=std_logic lab=vssa}
T {as the memory, off} 90 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 880 0 0 {name=CG model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 0 850 0 1 {name=l17 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 0 910 0 1 {name=l18 sig_type=std_logic lab=vssa}
T {as the gate capacitor, shorted} 90 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MBN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l19 sig_type=std_logic lab=bus}
C {lab_pin.sym} 20 1130 0 1 {name=l20 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 1100 0 1 {name=l21 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -20 1100 0 0 {name=l22 sig_type=std_logic lab=vssa}
T {as the bus switch n half, off} 90 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1320 0 0 {name=MBPS l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l23 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 1350 0 1 {name=l24 sig_type=std_logic lab=bus}
C {lab_pin.sym} 20 1320 0 1 {name=l25 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 1320 0 0 {name=l26 sig_type=std_logic lab=vdda}
T {as the bus switch p half, off} 90 1280 0 0 0.2 0.2 {}
