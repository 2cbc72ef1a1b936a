v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MP0 l=1u w=2u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l0 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 200 0 0 {name=l1 sig_type=std_logic lab=ibamp}
C {lab_pin.sym} 20 230 0 1 {name=l2 sig_type=std_logic lab=ibamp}
C {lab_pin.sym} 20 200 0 1 {name=l3 sig_type=std_logic lab=vdda}
T {ibamp diode 10 uA at 2 uA a unit, l=1u for matching} -60 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 200 0 0 {name=MP1 l=1u w=2u ng=1 m=30 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l4 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 480 200 0 0 {name=l5 sig_type=std_logic lab=ibamp}
C {lab_pin.sym} 520 230 0 1 {name=l6 sig_type=std_logic lab=tail}
C {lab_pin.sym} 520 200 0 1 {name=l7 sig_type=std_logic lab=vdda}
T {input tail 60 uA, gm1 0.37 mS a side} 440 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MP2 l=1u w=2u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l8 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 980 200 0 0 {name=l9 sig_type=std_logic lab=ibamp}
C {lab_pin.sym} 1020 230 0 1 {name=l10 sig_type=std_logic lab=yp}
C {lab_pin.sym} 1020 200 0 1 {name=l11 sig_type=std_logic lab=vdda}
T {floating class-AB feed 12 uA, twice the replica current} 940 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=MP3 l=1u w=2u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l12 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1480 200 0 0 {name=l13 sig_type=std_logic lab=ibamp}
C {lab_pin.sym} 1520 230 0 1 {name=l14 sig_type=std_logic lab=yn}
C {lab_pin.sym} 1520 200 0 1 {name=l15 sig_type=std_logic lab=vdda}
T {floating class-AB feed 12 uA, twice the replica current} 1440 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=MP4 l=1u w=2u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l16 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1980 200 0 0 {name=l17 sig_type=std_logic lab=ibamp}
C {lab_pin.sym} 2020 230 0 1 {name=l18 sig_type=std_logic lab=vbnf}
C {lab_pin.sym} 2020 200 0 1 {name=l19 sig_type=std_logic lab=vdda}
T {nmos replica branch 6 uA} 1940 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MP5 l=1u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l20 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 520 0 0 {name=l21 sig_type=std_logic lab=ibamp}
C {lab_pin.sym} 20 550 0 1 {name=l22 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 520 0 1 {name=l23 sig_type=std_logic lab=vdda}
T {nmos bias branch 4 uA} -60 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 520 0 0 {name=MP6 l=1u w=2u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 490 0 1 {name=l24 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 480 520 0 0 {name=l25 sig_type=std_logic lab=ibamp}
C {lab_pin.sym} 520 550 0 1 {name=l26 sig_type=std_logic lab=cmt}
C {lab_pin.sym} 520 520 0 1 {name=l27 sig_type=std_logic lab=vdda}
T {cm amplifier tail 10 uA} 440 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 520 0 0 {name=MN0 l=2u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 490 0 1 {name=l28 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 980 520 0 0 {name=l29 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1020 550 0 1 {name=l30 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1020 520 0 1 {name=l31 sig_type=std_logic lab=vssa}
T {nmos bias diode 2 uA a unit, l=2u against channel-length modulation} 940 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 520 0 0 {name=MP8 l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 490 0 1 {name=l32 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1480 520 0 0 {name=l33 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1520 550 0 1 {name=l34 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1520 520 0 1 {name=l35 sig_type=std_logic lab=vdda}
T {input pair, WL 40 um2 for 0.6 mV sigma, weak inversion for headroom at vsum 0.55 V} 1440 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 520 0 0 {name=MP9 l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 490 0 1 {name=l36 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1980 520 0 0 {name=l37 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2020 550 0 1 {name=l38 sig_type=std_logic lab=xn}
C {lab_pin.sym} 2020 520 0 1 {name=l39 sig_type=std_logic lab=vdda}
T {input pair, WL 40 um2 for 0.6 mV sigma, weak inversion for headroom at vsum 0.55 V} 1940 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=MN1 l=2u w=4u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l40 sig_type=std_logic lab=xp}
C {lab_pin.sym} -20 840 0 0 {name=l41 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 870 0 1 {name=l42 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 840 0 1 {name=l43 sig_type=std_logic lab=vssa}
T {fixed load 24 uA, most of the pair current} -60 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 840 0 0 {name=MN2 l=2u w=4u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 810 0 1 {name=l44 sig_type=std_logic lab=xn}
C {lab_pin.sym} 480 840 0 0 {name=l45 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 520 870 0 1 {name=l46 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 520 840 0 1 {name=l47 sig_type=std_logic lab=vssa}
T {fixed load 24 uA, most of the pair current} 440 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 840 0 0 {name=MN3 l=0.5u w=1u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 810 0 1 {name=l48 sig_type=std_logic lab=xp}
C {lab_pin.sym} 980 840 0 0 {name=l49 sig_type=std_logic lab=cmfi}
C {lab_pin.sym} 1020 870 0 1 {name=l50 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1020 840 0 1 {name=l51 sig_type=std_logic lab=vssa}
T {cm-controlled load 17 uA, sized so the cm pair sits balanced at tt} 940 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 840 0 0 {name=MN4 l=0.5u w=1u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 810 0 1 {name=l52 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1480 840 0 0 {name=l53 sig_type=std_logic lab=cmfi}
C {lab_pin.sym} 1520 870 0 1 {name=l54 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1520 840 0 1 {name=l55 sig_type=std_logic lab=vssa}
T {cm-controlled load 17 uA, sized so the cm pair sits balanced at tt} 1440 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 840 0 0 {name=MN10 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 810 0 1 {name=l56 sig_type=std_logic lab=yp}
C {lab_pin.sym} 1980 840 0 0 {name=l57 sig_type=std_logic lab=vbnf}
C {lab_pin.sym} 2020 870 0 1 {name=l58 sig_type=std_logic lab=xp}
C {lab_pin.sym} 2020 840 0 1 {name=l59 sig_type=std_logic lab=vssa}
T {floating nmos 6 uA, matches MN8} 1940 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1160 0 0 {name=MN11 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 1 {name=l60 sig_type=std_logic lab=yn}
C {lab_pin.sym} -20 1160 0 0 {name=l61 sig_type=std_logic lab=vbnf}
C {lab_pin.sym} 20 1190 0 1 {name=l62 sig_type=std_logic lab=xn}
C {lab_pin.sym} 20 1160 0 1 {name=l63 sig_type=std_logic lab=vssa}
T {floating nmos 6 uA, matches MN8} -60 1210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1160 0 0 {name=MP12 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1130 0 1 {name=l64 sig_type=std_logic lab=yp}
C {lab_pin.sym} 480 1160 0 0 {name=l65 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 520 1190 0 1 {name=l66 sig_type=std_logic lab=xp}
C {lab_pin.sym} 520 1160 0 1 {name=l67 sig_type=std_logic lab=vdda}
T {floating pmos 6 uA, matches MP11} 440 1210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1160 0 0 {name=MP13 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1130 0 1 {name=l68 sig_type=std_logic lab=yn}
C {lab_pin.sym} 980 1160 0 0 {name=l69 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 1020 1190 0 1 {name=l70 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1020 1160 0 1 {name=l71 sig_type=std_logic lab=vdda}
T {floating pmos 6 uA, matches MP11} 940 1210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1160 0 0 {name=MN8 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1130 0 1 {name=l72 sig_type=std_logic lab=vbnf}
C {lab_pin.sym} 1480 1160 0 0 {name=l73 sig_type=std_logic lab=vbnf}
C {lab_pin.sym} 1520 1190 0 1 {name=l74 sig_type=std_logic lab=repn}
C {lab_pin.sym} 1520 1160 0 1 {name=l75 sig_type=std_logic lab=vssa}
T {replica of MN10} 1440 1210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1160 0 0 {name=MN9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1130 0 1 {name=l76 sig_type=std_logic lab=repn}
C {lab_pin.sym} 1980 1160 0 0 {name=l77 sig_type=std_logic lab=repn}
C {lab_pin.sym} 2020 1190 0 1 {name=l78 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2020 1160 0 1 {name=l79 sig_type=std_logic lab=vssa}
T {replica of one output nmos unit, 14 units give 85 uA quiescent} 1940 1210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1480 0 0 {name=MP10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1450 0 1 {name=l80 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 1480 0 0 {name=l81 sig_type=std_logic lab=repp}
C {lab_pin.sym} 20 1510 0 1 {name=l82 sig_type=std_logic lab=repp}
C {lab_pin.sym} 20 1480 0 1 {name=l83 sig_type=std_logic lab=vdda}
T {replica of one output pmos unit} -60 1530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1480 0 0 {name=MP11 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1450 0 1 {name=l84 sig_type=std_logic lab=repp}
C {lab_pin.sym} 480 1480 0 0 {name=l85 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 520 1510 0 1 {name=l86 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 520 1480 0 1 {name=l87 sig_type=std_logic lab=vdda}
T {replica of MP12} 440 1530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1480 0 0 {name=MN7 l=2u w=4u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1450 0 1 {name=l88 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 980 1480 0 0 {name=l89 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1020 1510 0 1 {name=l90 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1020 1480 0 1 {name=l91 sig_type=std_logic lab=vssa}
T {pmos replica sink 6 uA} 940 1530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1480 0 0 {name=MN12 l=0.13u w=2u ng=1 m=14 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1450 0 1 {name=l92 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1480 1480 0 0 {name=l93 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1520 1510 0 1 {name=l94 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1520 1480 0 1 {name=l95 sig_type=std_logic lab=vssa}
T {output nmos, 14 units, minimum length for the output pole} 1440 1530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1480 0 0 {name=MN13 l=0.13u w=2u ng=1 m=14 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1450 0 1 {name=l96 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1980 1480 0 0 {name=l97 sig_type=std_logic lab=xn}
C {lab_pin.sym} 2020 1510 0 1 {name=l98 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2020 1480 0 1 {name=l99 sig_type=std_logic lab=vssa}
T {output nmos, 14 units} 1940 1530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MP14 l=0.13u w=4u ng=1 m=14 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l100 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 1800 0 0 {name=l101 sig_type=std_logic lab=yp}
C {lab_pin.sym} 20 1830 0 1 {name=l102 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 1800 0 1 {name=l103 sig_type=std_logic lab=vdda}
T {output pmos, 14 units} -60 1850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1800 0 0 {name=MP15 l=0.13u w=4u ng=1 m=14 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1770 0 1 {name=l104 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 480 1800 0 0 {name=l105 sig_type=std_logic lab=yn}
C {lab_pin.sym} 520 1830 0 1 {name=l106 sig_type=std_logic lab=outn}
C {lab_pin.sym} 520 1800 0 1 {name=l107 sig_type=std_logic lab=vdda}
T {output pmos, 14 units} 440 1850 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1000 1800 0 0 {name=R3 w=1u l=11u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1770 0 1 {name=l108 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1000 1830 0 1 {name=l109 sig_type=std_logic lab=zp}
T {nulling resistor 2.9 kOhm, puts the miller zero in the left half-plane} 940 1850 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1800 0 0 {name=C1 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1770 0 1 {name=l110 sig_type=std_logic lab=zp}
C {lab_pin.sym} 1500 1830 0 1 {name=l111 sig_type=std_logic lab=xp}
T {miller 0.4 pF, with Cf 1.35 pF gives 64 deg differential margin} 1440 1850 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2000 1800 0 0 {name=R4 w=1u l=11u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1770 0 1 {name=l112 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2000 1830 0 1 {name=l113 sig_type=std_logic lab=zn}
T {nulling resistor} 1940 1850 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 2120 0 0 {name=C2 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2090 0 1 {name=l114 sig_type=std_logic lab=zn}
C {lab_pin.sym} 0 2150 0 1 {name=l115 sig_type=std_logic lab=xn}
T {miller 0.4 pF, with Cf 1.35 pF gives 64 deg differential margin} -60 2170 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 500 2120 0 0 {name=C5 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 500 2090 0 1 {name=l116 sig_type=std_logic lab=xp}
C {lab_pin.sym} 500 2150 0 1 {name=l117 sig_type=std_logic lab=yp}
T {ties the pmos gate to the nmos gate above the floating pair pole} 440 2170 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1000 2120 0 0 {name=C6 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 2090 0 1 {name=l118 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1000 2150 0 1 {name=l119 sig_type=std_logic lab=yn}
T {ties the pmos gate to the nmos gate} 940 2170 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1500 2120 0 0 {name=R1 w=0.5u l=57u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 2090 0 1 {name=l120 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1500 2150 0 1 {name=l121 sig_type=std_logic lab=cms}
T {cm sense 30 kOhm, a light load beside Rf} 1440 2170 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2000 2120 0 0 {name=R2 w=0.5u l=57u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 2090 0 1 {name=l122 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2000 2150 0 1 {name=l123 sig_type=std_logic lab=cms}
T {cm sense 30 kOhm} 1940 2170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2440 0 0 {name=MP16 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2410 0 1 {name=l124 sig_type=std_logic lab=cmt}
C {lab_pin.sym} -20 2440 0 0 {name=l125 sig_type=std_logic lab=cms}
C {lab_pin.sym} 20 2470 0 1 {name=l126 sig_type=std_logic lab=cmfo}
C {lab_pin.sym} 20 2440 0 1 {name=l127 sig_type=std_logic lab=vdda}
T {cm error pair} -60 2490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2440 0 0 {name=MP17 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 2410 0 1 {name=l128 sig_type=std_logic lab=cmt}
C {lab_pin.sym} 480 2440 0 0 {name=l129 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 520 2470 0 1 {name=l130 sig_type=std_logic lab=cmr}
C {lab_pin.sym} 520 2440 0 1 {name=l131 sig_type=std_logic lab=vdda}
T {cm error pair} 440 2490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2440 0 0 {name=MN5 l=0.5u w=1u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2410 0 1 {name=l132 sig_type=std_logic lab=cmfo}
C {lab_pin.sym} 980 2440 0 0 {name=l133 sig_type=std_logic lab=cmfo}
C {lab_pin.sym} 1020 2470 0 1 {name=l134 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1020 2440 0 1 {name=l135 sig_type=std_logic lab=vssa}
T {cm load diode 5 uA} 940 2490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2440 0 0 {name=MN6 l=0.5u w=1u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2410 0 1 {name=l136 sig_type=std_logic lab=cmr}
C {lab_pin.sym} 1480 2440 0 0 {name=l137 sig_type=std_logic lab=cmr}
C {lab_pin.sym} 1520 2470 0 1 {name=l138 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1520 2440 0 1 {name=l139 sig_type=std_logic lab=vssa}
T {cm load diode 5 uA} 1440 2490 0 0 0.15 0.15 {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=vdda}
C {iopin.sym} -400 30 0 0 {name=p1 lab=vssa}
C {ipin.sym} -400 60 0 0 {name=p2 lab=inp}
C {ipin.sym} -400 90 0 0 {name=p3 lab=inn}
C {opin.sym} -400 120 0 0 {name=p4 lab=outp}
C {opin.sym} -400 150 0 0 {name=p5 lab=outn}
C {ipin.sym} -400 180 0 0 {name=p6 lab=vcm}
C {iopin.sym} -400 210 0 0 {name=p7 lab=ibamp}
C {opin.sym} -400 240 0 0 {name=p8 lab=cmfo}
C {ipin.sym} -400 270 0 0 {name=p9 lab=cmfi}
