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
C {iopin.sym} -400 -450 0 0 {name=p5 lab=q}
C {ipin.sym} -400 -420 0 0 {name=p6 lab=wr}
C {ipin.sym} -400 -390 0 0 {name=p7 lab=p}
C {ipin.sym} -400 -360 0 0 {name=p8 lab=n}
C {ipin.sym} -400 -330 0 0 {name=p9 lab=clr}
C {ipin.sym} -400 -300 0 0 {name=p10 lab=vbp}
C {ipin.sym} -400 -270 0 0 {name=p11 lab=vbpc}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MJ l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 0 0 0 {name=l4 sig_type=std_logic lab=vbp}
T {J, set by the bias diode} 90 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MJC l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l5 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 250 0 1 {name=l6 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 220 0 1 {name=l7 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 220 0 0 {name=l8 sig_type=std_logic lab=vbpc}
T {wide, J keeps its margin at q 0.5 V} 90 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MMC l=0.3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l9 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 470 0 1 {name=l10 sig_type=std_logic lab=m}
C {lab_pin.sym} 20 440 0 1 {name=l11 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -20 440 0 0 {name=l12 sig_type=std_logic lab=rc}
T {cascode, short for rc headroom over MA} 90 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MM l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l13 sig_type=std_logic lab=m}
C {lab_pin.sym} 20 690 0 1 {name=l14 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 660 0 1 {name=l15 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -20 660 0 0 {name=l16 sig_type=std_logic lab=g}
T {memory, gate 0.26 to 0.50 V over corners} 90 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=MA l=1u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l17 sig_type=std_logic lab=rc}
C {lab_pin.sym} 20 910 0 1 {name=l18 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 880 0 1 {name=l19 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -20 880 0 0 {name=l20 sig_type=std_logic lab=m}
T {regulator, holds m near its Vgs} 90 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=ML l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l21 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 1130 0 1 {name=l22 sig_type=std_logic lab=rc}
C {lab_pin.sym} 20 1100 0 1 {name=l23 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 1100 0 0 {name=l24 sig_type=std_logic lab=vbp}
T {regulator load, J/8} 90 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1320 0 0 {name=CG model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1290 0 1 {name=l25 sig_type=std_logic lab=g}
C {lab_pin.sym} 0 1350 0 1 {name=l26 sig_type=std_logic lab=vssa}
T {gate cap, injection vs write time} 90 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1540 0 0 {name=MS1 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1510 0 1 {name=l27 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 1570 0 1 {name=l28 sig_type=std_logic lab=g}
C {lab_pin.sym} 20 1540 0 1 {name=l29 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -20 1540 0 0 {name=l30 sig_type=std_logic lab=wr}
T {S1, L 0.3 to pass 0.5 V at 1.08 V} 90 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MSD l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l31 sig_type=std_logic lab=g}
C {lab_pin.sym} 620 30 0 1 {name=l32 sig_type=std_logic lab=g}
C {lab_pin.sym} 620 0 0 1 {name=l33 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 580 0 0 0 {name=l34 sig_type=std_logic lab=wrb}
T {half S1, takes back its charge} 690 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 220 0 0 {name=MIP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 190 0 1 {name=l35 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 620 250 0 1 {name=l36 sig_type=std_logic lab=wrb}
C {lab_pin.sym} 620 220 0 1 {name=l37 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 580 220 0 0 {name=l38 sig_type=std_logic lab=wr}
T {dummy clock} 690 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 440 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 410 0 1 {name=l39 sig_type=std_logic lab=wrb}
C {lab_pin.sym} 620 470 0 1 {name=l40 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 620 440 0 1 {name=l41 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 580 440 0 0 {name=l42 sig_type=std_logic lab=wr}
T {dummy clock} 690 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 660 0 0 {name=MB l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 630 0 1 {name=l43 sig_type=std_logic lab=bus}
C {lab_pin.sym} 620 690 0 1 {name=l44 sig_type=std_logic lab=q}
C {lab_pin.sym} 620 660 0 1 {name=l45 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 580 660 0 0 {name=l46 sig_type=std_logic lab=bc}
T {bus switch, as the steer} 690 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 880 0 0 {name=MC l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 850 0 1 {name=l47 sig_type=std_logic lab=q}
C {lab_pin.sym} 620 910 0 1 {name=l48 sig_type=std_logic lab=g}
C {lab_pin.sym} 620 880 0 1 {name=l49 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 580 880 0 0 {name=l50 sig_type=std_logic lab=clr}
T {diode in clr, holds i = 0} 690 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1100 0 0 {name=MNP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1070 0 1 {name=l51 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 620 1130 0 1 {name=l52 sig_type=std_logic lab=x1}
C {lab_pin.sym} 620 1100 0 1 {name=l53 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 580 1100 0 0 {name=l54 sig_type=std_logic lab=p}
T {nor of p n clr} 690 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1320 0 0 {name=MNP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1290 0 1 {name=l55 sig_type=std_logic lab=x1}
C {lab_pin.sym} 620 1350 0 1 {name=l56 sig_type=std_logic lab=x2}
C {lab_pin.sym} 620 1320 0 1 {name=l57 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 580 1320 0 0 {name=l58 sig_type=std_logic lab=n}
T {nor of p n clr} 690 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1540 0 0 {name=MNP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1510 0 1 {name=l59 sig_type=std_logic lab=x2}
C {lab_pin.sym} 620 1570 0 1 {name=l60 sig_type=std_logic lab=bc}
C {lab_pin.sym} 620 1540 0 1 {name=l61 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 580 1540 0 0 {name=l62 sig_type=std_logic lab=clr}
T {nor of p n clr} 690 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l63 sig_type=std_logic lab=bc}
C {lab_pin.sym} 1220 30 0 1 {name=l64 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 1220 0 0 1 {name=l65 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1180 0 0 0 {name=l66 sig_type=std_logic lab=p}
T {nor of p n clr} 1290 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 220 0 0 {name=MNN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 190 0 1 {name=l67 sig_type=std_logic lab=bc}
C {lab_pin.sym} 1220 250 0 1 {name=l68 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 1220 220 0 1 {name=l69 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1180 220 0 0 {name=l70 sig_type=std_logic lab=n}
T {nor of p n clr} 1290 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 440 0 0 {name=MNN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 410 0 1 {name=l71 sig_type=std_logic lab=bc}
C {lab_pin.sym} 1220 470 0 1 {name=l72 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 1220 440 0 1 {name=l73 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1180 440 0 0 {name=l74 sig_type=std_logic lab=clr}
T {nor of p n clr} 1290 400 0 0 0.2 0.2 {}
