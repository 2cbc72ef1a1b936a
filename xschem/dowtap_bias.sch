v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p0 lab=vdda}
C {iopin.sym} -400 -370 0 0 {name=p1 lab=vssa}
C {ipin.sym} -400 -340 0 0 {name=p2 lab=rng}
C {opin.sym} -400 -310 0 0 {name=p3 lab=vbp}
C {opin.sym} -400 -280 0 0 {name=p4 lab=vbpc}
C {opin.sym} -400 -250 0 0 {name=p5 lab=ibconv}
C {opin.sym} -400 -220 0 0 {name=p6 lab=ibmid}
C {opin.sym} -400 -190 0 0 {name=p7 lab=ibamp}
C {opin.sym} -400 -160 0 0 {name=p8 lab=ibcmi}
C {opin.sym} -400 -130 0 0 {name=p9 lab=vsum}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vn}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vn}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vssa}
T {core diode, 10 uA, weak to moderate inversion} -60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2C l=0.5u w=4u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=vp}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=nd}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=vssa}
T {holds the M2 drain against vdda} 340 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M2 l=2u w=4u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=nd}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=vn}
C {lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=ns}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=vssa}
T {K = 8 copies of M1 for a ln(K) dVgs across R1} 740 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M7 l=6u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l13 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=vdda}
T {2.5 uA for the core cascode bias} 1140 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MB2 l=5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1620 30 0 1 {name=l19 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1620 0 0 1 {name=l20 sig_type=std_logic lab=vssa}
T {diode near 0.65 V} 1540 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=R1 w=1u l=46.5u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 1 {name=l21 sig_type=std_logic lab=ns}
C {lab_pin.sym} 2000 30 0 1 {name=l22 sig_type=std_logic lab=vssa}
T {sets 10 uA a branch at tt} 1940 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=M3 l=6u w=6u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l23 sig_type=std_logic lab=vp}
C {lab_pin.sym} -20 260 0 0 {name=l24 sig_type=std_logic lab=vp}
C {lab_pin.sym} 20 230 0 1 {name=l25 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 260 0 1 {name=l26 sig_type=std_logic lab=vdda}
T {core mirror, long L for supply rejection} -60 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 260 0 0 {name=M4 l=6u w=6u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 290 0 1 {name=l27 sig_type=std_logic lab=vn}
C {lab_pin.sym} 380 260 0 0 {name=l28 sig_type=std_logic lab=vp}
C {lab_pin.sym} 420 230 0 1 {name=l29 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 420 260 0 1 {name=l30 sig_type=std_logic lab=vdda}
T {core mirror} 340 310 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 260 0 0 {name=C1 model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 800 230 0 1 {name=l31 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 800 290 0 1 {name=l32 sig_type=std_logic lab=vp}
T {holds vp to vdda} 740 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 260 0 0 {name=MS2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 290 0 1 {name=l33 sig_type=std_logic lab=su}
C {lab_pin.sym} 1180 260 0 0 {name=l34 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1220 230 0 1 {name=l35 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1220 260 0 1 {name=l36 sig_type=std_logic lab=vdda}
T {weak pull-up, about 0.2 uA} 1140 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 260 0 0 {name=MS3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 1 {name=l37 sig_type=std_logic lab=su}
C {lab_pin.sym} 1580 260 0 0 {name=l38 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1620 290 0 1 {name=l39 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1620 260 0 1 {name=l40 sig_type=std_logic lab=vssa}
T {releases start-up once vn is up} 1540 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 260 0 0 {name=MS1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 230 0 1 {name=l41 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1980 260 0 0 {name=l42 sig_type=std_logic lab=su}
C {lab_pin.sym} 2020 290 0 1 {name=l43 sig_type=std_logic lab=vn}
C {lab_pin.sym} 2020 260 0 1 {name=l44 sig_type=std_logic lab=vssa}
T {injects current while su is high} 1940 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=M5 l=6u w=6u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l45 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -20 520 0 0 {name=l46 sig_type=std_logic lab=vp}
C {lab_pin.sym} 20 490 0 1 {name=l47 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 520 0 1 {name=l48 sig_type=std_logic lab=vdda}
T {10 uA into the nmos reference} -60 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 520 0 0 {name=MRC l=0.5u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 490 0 1 {name=l49 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 380 520 0 0 {name=l50 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 420 550 0 1 {name=l51 sig_type=std_logic lab=nr}
C {lab_pin.sym} 420 520 0 1 {name=l52 sig_type=std_logic lab=vssa}
T {reference cascode, same as output cascodes} 340 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 520 0 0 {name=MR l=2u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 490 0 1 {name=l53 sig_type=std_logic lab=nr}
C {lab_pin.sym} 780 520 0 0 {name=l54 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 550 0 1 {name=l55 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 820 520 0 1 {name=l56 sig_type=std_logic lab=vssa}
T {four 2.5 uA units, same as output units} 740 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 520 0 0 {name=M6 l=6u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 550 0 1 {name=l57 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1180 520 0 0 {name=l58 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1220 490 0 1 {name=l59 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1220 520 0 1 {name=l60 sig_type=std_logic lab=vdda}
T {2.5 uA for the cascode bias} 1140 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 520 0 0 {name=MB l=5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 490 0 1 {name=l61 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1580 520 0 0 {name=l62 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1620 550 0 1 {name=l63 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1620 520 0 1 {name=l64 sig_type=std_logic lab=vssa}
T {narrow long diode puts the units near 0.2 V Vds} 1540 570 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2000 520 0 0 {name=C2 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 490 0 1 {name=l65 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2000 550 0 1 {name=l66 sig_type=std_logic lab=vssa}
T {nmos lines held to vssa} 1940 570 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 780 0 0 {name=C3 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
T {decouples vbnc to vssa} -60 830 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 750 0 1 {name=l67 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 0 810 0 1 {name=l68 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 780 0 0 {name=MI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 810 0 1 {name=l69 sig_type=std_logic lab=rngb}
C {lab_pin.sym} 380 780 0 0 {name=l70 sig_type=std_logic lab=rng}
C {lab_pin.sym} 420 750 0 1 {name=l71 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 420 780 0 1 {name=l72 sig_type=std_logic lab=vdda}
T {rng complement} 340 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 780 0 0 {name=MI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {rng inverter, minimum size} 740 830 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 750 0 1 {name=l73 sig_type=std_logic lab=rngb}
C {lab_pin.sym} 780 780 0 0 {name=l74 sig_type=std_logic lab=rng}
C {lab_pin.sym} 820 810 0 1 {name=l75 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 820 780 0 1 {name=l76 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 780 0 0 {name=MT1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 750 0 1 {name=l77 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1180 780 0 0 {name=l78 sig_type=std_logic lab=rngb}
C {lab_pin.sym} 1220 810 0 1 {name=l79 sig_type=std_logic lab=vbs}
C {lab_pin.sym} 1220 780 0 1 {name=l80 sig_type=std_logic lab=vssa}
T {passes vbn to the switched units in the fast range} 1140 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 780 0 0 {name=MT2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pmos half of the vbn switch} 1540 830 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 810 0 1 {name=l81 sig_type=std_logic lab=vbs}
C {lab_pin.sym} 1580 780 0 0 {name=l82 sig_type=std_logic lab=rng}
C {lab_pin.sym} 1620 750 0 1 {name=l83 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1620 780 0 1 {name=l84 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 780 0 0 {name=MT3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 750 0 1 {name=l85 sig_type=std_logic lab=vbs}
C {lab_pin.sym} 1980 780 0 0 {name=l86 sig_type=std_logic lab=rng}
C {lab_pin.sym} 2020 810 0 1 {name=l87 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2020 780 0 1 {name=l88 sig_type=std_logic lab=vssa}
T {turns the switched units off in the slow range} 1940 830 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 1040 0 0 {name=C4 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
T {holds vbs to vssa while the units switch} -60 1090 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 1010 0 1 {name=l89 sig_type=std_logic lab=vbs}
C {lab_pin.sym} 0 1070 0 1 {name=l90 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1040 0 0 {name=Mibconvc l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1010 0 1 {name=l91 sig_type=std_logic lab=ibconv}
C {lab_pin.sym} 380 1040 0 0 {name=l92 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 420 1070 0 1 {name=l93 sig_type=std_logic lab=ibconv_a}
C {lab_pin.sym} 420 1040 0 1 {name=l94 sig_type=std_logic lab=vssa}
T {cascode} 340 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1040 0 0 {name=Mibconv l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1010 0 1 {name=l95 sig_type=std_logic lab=ibconv_a}
C {lab_pin.sym} 780 1040 0 0 {name=l96 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 1070 0 1 {name=l97 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 820 1040 0 1 {name=l98 sig_type=std_logic lab=vssa}
T {fixed unit, 2.5 uA} 740 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1040 0 0 {name=Mibconvcs l=0.5u w=4u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
T {cascode of the switched units} 1140 1090 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1010 0 1 {name=l99 sig_type=std_logic lab=ibconv}
C {lab_pin.sym} 1180 1040 0 0 {name=l100 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1220 1070 0 1 {name=l101 sig_type=std_logic lab=ibconv_b}
C {lab_pin.sym} 1220 1040 0 1 {name=l102 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1040 0 0 {name=Mibconvs l=2u w=4u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1010 0 1 {name=l103 sig_type=std_logic lab=ibconv_b}
C {lab_pin.sym} 1580 1040 0 0 {name=l104 sig_type=std_logic lab=vbs}
C {lab_pin.sym} 1620 1070 0 1 {name=l105 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1620 1040 0 1 {name=l106 sig_type=std_logic lab=vssa}
T {switched units, off when rng = 1} 1540 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1040 0 0 {name=Mibmidc l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1010 0 1 {name=l107 sig_type=std_logic lab=ibmid}
C {lab_pin.sym} 1980 1040 0 0 {name=l108 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 2020 1070 0 1 {name=l109 sig_type=std_logic lab=ibmid_a}
C {lab_pin.sym} 2020 1040 0 1 {name=l110 sig_type=std_logic lab=vssa}
T {cascode} 1940 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=Mibmid l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l111 sig_type=std_logic lab=ibmid_a}
C {lab_pin.sym} -20 1300 0 0 {name=l112 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 1330 0 1 {name=l113 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 1300 0 1 {name=l114 sig_type=std_logic lab=vssa}
T {fixed unit, 2.5 uA} -60 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1300 0 0 {name=Mibmidcs l=0.5u w=4u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
T {cascode of the switched units} 340 1350 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 1270 0 1 {name=l115 sig_type=std_logic lab=ibmid}
C {lab_pin.sym} 380 1300 0 0 {name=l116 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 420 1330 0 1 {name=l117 sig_type=std_logic lab=ibmid_b}
C {lab_pin.sym} 420 1300 0 1 {name=l118 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1300 0 0 {name=Mibmids l=2u w=4u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1270 0 1 {name=l119 sig_type=std_logic lab=ibmid_b}
C {lab_pin.sym} 780 1300 0 0 {name=l120 sig_type=std_logic lab=vbs}
C {lab_pin.sym} 820 1330 0 1 {name=l121 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 820 1300 0 1 {name=l122 sig_type=std_logic lab=vssa}
T {switched units, off when rng = 1} 740 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1300 0 0 {name=Mibampc l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 1 {name=l123 sig_type=std_logic lab=ibamp}
C {lab_pin.sym} 1180 1300 0 0 {name=l124 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1220 1330 0 1 {name=l125 sig_type=std_logic lab=ibamp_a}
C {lab_pin.sym} 1220 1300 0 1 {name=l126 sig_type=std_logic lab=vssa}
T {cascode} 1140 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1300 0 0 {name=Mibamp l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 1 {name=l127 sig_type=std_logic lab=ibamp_a}
C {lab_pin.sym} 1580 1300 0 0 {name=l128 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1620 1330 0 1 {name=l129 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1620 1300 0 1 {name=l130 sig_type=std_logic lab=vssa}
T {fixed unit, 2.5 uA} 1540 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1300 0 0 {name=Mibampcs l=0.5u w=4u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
T {cascode of the switched units} 1940 1350 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 1270 0 1 {name=l131 sig_type=std_logic lab=ibamp}
C {lab_pin.sym} 1980 1300 0 0 {name=l132 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 2020 1330 0 1 {name=l133 sig_type=std_logic lab=ibamp_b}
C {lab_pin.sym} 2020 1300 0 1 {name=l134 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=Mibamps l=2u w=4u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l135 sig_type=std_logic lab=ibamp_b}
C {lab_pin.sym} -20 1560 0 0 {name=l136 sig_type=std_logic lab=vbs}
C {lab_pin.sym} 20 1590 0 1 {name=l137 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 1560 0 1 {name=l138 sig_type=std_logic lab=vssa}
T {switched units, off when rng = 1} -60 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1560 0 0 {name=Mibcmic l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1530 0 1 {name=l139 sig_type=std_logic lab=ibcmi}
C {lab_pin.sym} 380 1560 0 0 {name=l140 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 420 1590 0 1 {name=l141 sig_type=std_logic lab=ibcmi_a}
C {lab_pin.sym} 420 1560 0 1 {name=l142 sig_type=std_logic lab=vssa}
T {cascode} 340 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1560 0 0 {name=Mibcmi l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1530 0 1 {name=l143 sig_type=std_logic lab=ibcmi_a}
C {lab_pin.sym} 780 1560 0 0 {name=l144 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 1590 0 1 {name=l145 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 820 1560 0 1 {name=l146 sig_type=std_logic lab=vssa}
T {fixed unit, 2.5 uA} 740 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1560 0 0 {name=Mibcmics l=0.5u w=4u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
T {cascode of the switched units} 1140 1610 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1530 0 1 {name=l147 sig_type=std_logic lab=ibcmi}
C {lab_pin.sym} 1180 1560 0 0 {name=l148 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1220 1590 0 1 {name=l149 sig_type=std_logic lab=ibcmi_b}
C {lab_pin.sym} 1220 1560 0 1 {name=l150 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1560 0 0 {name=Mibcmis l=2u w=4u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1530 0 1 {name=l151 sig_type=std_logic lab=ibcmi_b}
C {lab_pin.sym} 1580 1560 0 0 {name=l152 sig_type=std_logic lab=vbs}
C {lab_pin.sym} 1620 1590 0 1 {name=l153 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1620 1560 0 1 {name=l154 sig_type=std_logic lab=vssa}
T {switched units, off when rng = 1} 1540 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1560 0 0 {name=MJ l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1590 0 1 {name=l155 sig_type=std_logic lab=nj}
C {lab_pin.sym} 1980 1560 0 0 {name=l156 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2020 1530 0 1 {name=l157 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2020 1560 0 1 {name=l158 sig_type=std_logic lab=vdda}
T {copy of the cell source} 1940 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1820 0 0 {name=MJC l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1850 0 1 {name=l159 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -20 1820 0 0 {name=l160 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 20 1790 0 1 {name=l161 sig_type=std_logic lab=nj}
C {lab_pin.sym} 20 1820 0 1 {name=l162 sig_type=std_logic lab=vdda}
T {copy of the cell cascode} -60 1870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1820 0 0 {name=MJNc l=0.5u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
T {cascode of the fixed J units} 340 1870 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 1790 0 1 {name=l163 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 380 1820 0 0 {name=l164 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 420 1850 0 1 {name=l165 sig_type=std_logic lab=nja}
C {lab_pin.sym} 420 1820 0 1 {name=l166 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1820 0 0 {name=MJN l=2u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1790 0 1 {name=l167 sig_type=std_logic lab=nja}
C {lab_pin.sym} 780 1820 0 0 {name=l168 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 1850 0 1 {name=l169 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 820 1820 0 1 {name=l170 sig_type=std_logic lab=vssa}
T {2 fixed units, 5 uA} 740 1870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1820 0 0 {name=MJNcs l=0.5u w=4u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
T {cascode of the switched J units} 1140 1870 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1790 0 1 {name=l171 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1180 1820 0 0 {name=l172 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1220 1850 0 1 {name=l173 sig_type=std_logic lab=njb}
C {lab_pin.sym} 1220 1820 0 1 {name=l174 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1820 0 0 {name=MJNs l=2u w=4u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1790 0 1 {name=l175 sig_type=std_logic lab=njb}
C {lab_pin.sym} 1580 1820 0 0 {name=l176 sig_type=std_logic lab=vbs}
C {lab_pin.sym} 1620 1850 0 1 {name=l177 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1620 1820 0 1 {name=l178 sig_type=std_logic lab=vssa}
T {6 switched units, J = 20 uA in the fast range} 1540 1870 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2000 1820 0 0 {name=C5 model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1790 0 1 {name=l179 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2000 1850 0 1 {name=l180 sig_type=std_logic lab=vbp}
T {2.4 pF, holds vbp to vdda against the cells' load} 1940 1870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2080 0 0 {name=MPB l=2.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2110 0 1 {name=l181 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} -20 2080 0 0 {name=l182 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 20 2050 0 1 {name=l183 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 2080 0 1 {name=l184 sig_type=std_logic lab=vdda}
T {sets the source device Vds near Vdsat + 60 mV} -60 2130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2080 0 0 {name=MPNc l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode of the fixed vbpc units} 340 2130 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 2050 0 1 {name=l185 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 380 2080 0 0 {name=l186 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 420 2110 0 1 {name=l187 sig_type=std_logic lab=npa}
C {lab_pin.sym} 420 2080 0 1 {name=l188 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2080 0 0 {name=MPN l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2050 0 1 {name=l189 sig_type=std_logic lab=npa}
C {lab_pin.sym} 780 2080 0 0 {name=l190 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 2110 0 1 {name=l191 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 820 2080 0 1 {name=l192 sig_type=std_logic lab=vssa}
T {fixed units} 740 2130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2080 0 0 {name=MPNcs l=0.5u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
T {cascode of the switched vbpc units} 1140 2130 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 2050 0 1 {name=l193 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1180 2080 0 0 {name=l194 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1220 2110 0 1 {name=l195 sig_type=std_logic lab=npb}
C {lab_pin.sym} 1220 2080 0 1 {name=l196 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2080 0 0 {name=MPNs l=2u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2050 0 1 {name=l197 sig_type=std_logic lab=npb}
C {lab_pin.sym} 1580 2080 0 0 {name=l198 sig_type=std_logic lab=vbs}
C {lab_pin.sym} 1620 2110 0 1 {name=l199 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1620 2080 0 1 {name=l200 sig_type=std_logic lab=vssa}
T {switched units} 1540 2130 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2000 2080 0 0 {name=C6 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 2050 0 1 {name=l201 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2000 2110 0 1 {name=l202 sig_type=std_logic lab=vbpc}
T {1.35 pF to vdda} 1940 2130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2340 0 0 {name=MV l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l203 sig_type=std_logic lab=nv}
C {lab_pin.sym} -20 2340 0 0 {name=l204 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 2310 0 1 {name=l205 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 2340 0 1 {name=l206 sig_type=std_logic lab=vdda}
T {J pair copy} -60 2390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2340 0 0 {name=MVC l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {copy of the cell cascode} 340 2390 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 2370 0 1 {name=l207 sig_type=std_logic lab=vsum}
C {lab_pin.sym} 380 2340 0 0 {name=l208 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 420 2310 0 1 {name=l209 sig_type=std_logic lab=nv}
C {lab_pin.sym} 420 2340 0 1 {name=l210 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2340 0 0 {name=MVM l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2310 0 1 {name=l211 sig_type=std_logic lab=vsum}
C {lab_pin.sym} 780 2340 0 0 {name=l212 sig_type=std_logic lab=vsum}
C {lab_pin.sym} 820 2370 0 1 {name=l213 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 820 2340 0 1 {name=l214 sig_type=std_logic lab=vssa}
T {memory transistor copy} 740 2390 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 2340 0 0 {name=C7 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 2310 0 1 {name=l215 sig_type=std_logic lab=vsum}
C {lab_pin.sym} 1200 2370 0 1 {name=l216 sig_type=std_logic lab=vssa}
T {0.6 pF to vssa} 1140 2390 0 0 0.15 0.15 {}
