v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p0 lab=vdda}
C {iopin.sym} -400 -570 0 0 {name=p1 lab=vssa}
C {iopin.sym} -400 -540 0 0 {name=p2 lab=vddd}
C {iopin.sym} -400 -510 0 0 {name=p3 lab=vssd}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=bus}
C {ipin.sym} -400 -450 0 0 {name=p5 lab=dump}
C {ipin.sym} -400 -420 0 0 {name=p6 lab=vbp}
C {iopin.sym} -400 -390 0 0 {name=p7 lab=ibcas}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MJ l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 0 0 0 {name=l4 sig_type=std_logic lab=vbp}
T {as the cell} 90 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MJC l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l5 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 250 0 1 {name=l6 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 220 0 1 {name=l7 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 220 0 0 {name=l8 sig_type=std_logic lab=ibcas}
T {as the cell} 90 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MMC l=0.3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l9 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 470 0 1 {name=l10 sig_type=std_logic lab=m}
C {lab_pin.sym} 20 440 0 1 {name=l11 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -20 440 0 0 {name=l12 sig_type=std_logic lab=vbnc}
T {as the cell, plain cascode} 90 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MM l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l13 sig_type=std_logic lab=m}
C {lab_pin.sym} 20 690 0 1 {name=l14 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 660 0 1 {name=l15 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -20 660 0 0 {name=l16 sig_type=std_logic lab=q}
T {as the cell, always a diode} 90 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=MB l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l17 sig_type=std_logic lab=bus}
C {lab_pin.sym} 20 910 0 1 {name=l18 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 880 0 1 {name=l19 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -20 880 0 0 {name=l20 sig_type=std_logic lab=dump}
T {as the cell} 90 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MPC l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l21 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 1130 0 1 {name=l22 sig_type=std_logic lab=ibcas}
C {lab_pin.sym} 20 1100 0 1 {name=l23 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 1100 0 0 {name=l24 sig_type=std_logic lab=ibcas}
T {4x J density, J keeps 0.2 V} 90 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1540 0 0 {name=CPC model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1510 0 1 {name=l27 sig_type=std_logic lab=ibcas}
C {lab_pin.sym} 0 1570 0 1 {name=l28 sig_type=std_logic lab=vdda}
T {about 1 pF, decouples the cascode line to vdda} 90 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPR l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l29 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 620 30 0 1 {name=l30 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 620 0 0 1 {name=l31 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 580 0 0 0 {name=l32 sig_type=std_logic lab=ibcas}
T {replica current, ibcas} 690 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 220 0 0 {name=MRC l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 190 0 1 {name=l33 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 620 250 0 1 {name=l34 sig_type=std_logic lab=t}
C {lab_pin.sym} 620 220 0 1 {name=l35 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 580 220 0 0 {name=l36 sig_type=std_logic lab=vbnc}
T {MMC replica at its density} 690 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 440 0 0 {name=MRA l=1u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 410 0 1 {name=l37 sig_type=std_logic lab=t}
C {lab_pin.sym} 620 470 0 1 {name=l38 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 620 440 0 1 {name=l39 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 580 440 0 0 {name=l40 sig_type=std_logic lab=t}
T {MA replica, m as in the cells} 690 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 660 0 0 {name=CNC model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 600 630 0 1 {name=l41 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 600 690 0 1 {name=l42 sig_type=std_logic lab=vssa}
T {about 1 pF, vbnc referred to vssa} 690 620 0 0 0.2 0.2 {}
