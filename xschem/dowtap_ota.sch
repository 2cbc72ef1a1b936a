v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MP0 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l0 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 200 0 0 {name=l1 sig_type=std_logic lab=ibamp}
C {lab_pin.sym} 20 230 0 1 {name=l2 sig_type=std_logic lab=ibamp}
C {lab_pin.sym} 20 200 0 1 {name=l3 sig_type=std_logic lab=vdda}
T {ibamp diode, 10 uA unit of w=10u l=1u} -60 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 200 0 0 {name=MP1 l=1u w=10u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l4 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 480 200 0 0 {name=l5 sig_type=std_logic lab=ibamp}
C {lab_pin.sym} 520 230 0 1 {name=l6 sig_type=std_logic lab=tail}
C {lab_pin.sym} 520 200 0 1 {name=l7 sig_type=std_logic lab=vdda}
T {tail 80 uA, slew of the miller caps} 440 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MP2 l=1u w=10u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l8 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 980 200 0 0 {name=l9 sig_type=std_logic lab=ibamp}
C {lab_pin.sym} 1020 230 0 1 {name=l10 sig_type=std_logic lab=yp}
C {lab_pin.sym} 1020 200 0 1 {name=l11 sig_type=std_logic lab=vdda}
T {class-ab feed 20 uA} 940 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=MP3 l=1u w=10u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l12 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1480 200 0 0 {name=l13 sig_type=std_logic lab=ibamp}
C {lab_pin.sym} 1520 230 0 1 {name=l14 sig_type=std_logic lab=yn}
C {lab_pin.sym} 1520 200 0 1 {name=l15 sig_type=std_logic lab=vdda}
T {class-ab feed 20 uA} 1440 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=MP4 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l16 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1980 200 0 0 {name=l17 sig_type=std_logic lab=ibamp}
C {lab_pin.sym} 2020 230 0 1 {name=l18 sig_type=std_logic lab=vbnf}
C {lab_pin.sym} 2020 200 0 1 {name=l19 sig_type=std_logic lab=vdda}
T {nmos replica branch 10 uA} 1940 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 200 0 0 {name=MP5 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 170 0 1 {name=l20 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2480 200 0 0 {name=l21 sig_type=std_logic lab=ibamp}
C {lab_pin.sym} 2520 230 0 1 {name=l22 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2520 200 0 1 {name=l23 sig_type=std_logic lab=vdda}
T {vbn feed 10 uA} 2440 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MP6 l=1u w=10u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l24 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 520 0 0 {name=l25 sig_type=std_logic lab=ibamp}
C {lab_pin.sym} 20 550 0 1 {name=l26 sig_type=std_logic lab=cmt}
C {lab_pin.sym} 20 520 0 1 {name=l27 sig_type=std_logic lab=vdda}
T {cmfb tail 20 uA} -60 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 520 0 0 {name=MN0 l=0.5u w=2.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 490 0 1 {name=l28 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 480 520 0 0 {name=l29 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 520 550 0 1 {name=l30 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 520 520 0 1 {name=l31 sig_type=std_logic lab=vssa}
T {vbn diode, 2.5u l=0.5u unit for exact ratios} 440 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 520 0 0 {name=MP8 l=0.4u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 490 0 1 {name=l32 sig_type=std_logic lab=tail}
C {lab_pin.sym} 980 520 0 0 {name=l33 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1020 550 0 1 {name=l34 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1020 520 0 1 {name=l35 sig_type=std_logic lab=tail}
T {input pair, well on tail for headroom, 20 um2 for 1 mV} 940 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 520 0 0 {name=MP9 l=0.4u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 490 0 1 {name=l36 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1480 520 0 0 {name=l37 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1520 550 0 1 {name=l38 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1520 520 0 1 {name=l39 sig_type=std_logic lab=tail}
T {input pair, well on tail for headroom, 20 um2 for 1 mV} 1440 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 520 0 0 {name=MN3 l=0.5u w=2.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 490 0 1 {name=l40 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1980 520 0 0 {name=l41 sig_type=std_logic lab=cmfi}
C {lab_pin.sym} 2020 550 0 1 {name=l42 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2020 520 0 1 {name=l43 sig_type=std_logic lab=vssa}
T {cmfb share of the load, 20 uA} 1940 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 520 0 0 {name=MN4 l=0.5u w=2.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 490 0 1 {name=l44 sig_type=std_logic lab=xn}
C {lab_pin.sym} 2480 520 0 0 {name=l45 sig_type=std_logic lab=cmfi}
C {lab_pin.sym} 2520 550 0 1 {name=l46 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2520 520 0 1 {name=l47 sig_type=std_logic lab=vssa}
T {cmfb share of the load, 20 uA} 2440 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=MN10 l=0.4u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l48 sig_type=std_logic lab=yp}
C {lab_pin.sym} -20 840 0 0 {name=l49 sig_type=std_logic lab=vbnf}
C {lab_pin.sym} 20 870 0 1 {name=l50 sig_type=std_logic lab=xp}
C {lab_pin.sym} 20 840 0 1 {name=l51 sig_type=std_logic lab=vssa}
T {floating nmos, wide for 0.15 v of vds} -60 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 840 0 0 {name=MN11 l=0.4u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 810 0 1 {name=l52 sig_type=std_logic lab=yn}
C {lab_pin.sym} 480 840 0 0 {name=l53 sig_type=std_logic lab=vbnf}
C {lab_pin.sym} 520 870 0 1 {name=l54 sig_type=std_logic lab=xn}
C {lab_pin.sym} 520 840 0 1 {name=l55 sig_type=std_logic lab=vssa}
T {floating nmos, wide for 0.15 v of vds} 440 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 840 0 0 {name=MP12 l=0.4u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 810 0 1 {name=l56 sig_type=std_logic lab=yp}
C {lab_pin.sym} 980 840 0 0 {name=l57 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 1020 870 0 1 {name=l58 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1020 840 0 1 {name=l59 sig_type=std_logic lab=vdda}
T {floating pmos} 940 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 840 0 0 {name=MP13 l=0.4u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 810 0 1 {name=l60 sig_type=std_logic lab=yn}
C {lab_pin.sym} 1480 840 0 0 {name=l61 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 1520 870 0 1 {name=l62 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1520 840 0 1 {name=l63 sig_type=std_logic lab=vdda}
T {floating pmos} 1440 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 840 0 0 {name=MN8 l=0.4u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 810 0 1 {name=l64 sig_type=std_logic lab=vbnf}
C {lab_pin.sym} 1980 840 0 0 {name=l65 sig_type=std_logic lab=vbnf}
C {lab_pin.sym} 2020 870 0 1 {name=l66 sig_type=std_logic lab=repn}
C {lab_pin.sym} 2020 840 0 1 {name=l67 sig_type=std_logic lab=vssa}
T {replica of floating nmos} 1940 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 840 0 0 {name=MN9 l=0.4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 810 0 1 {name=l68 sig_type=std_logic lab=repn}
C {lab_pin.sym} 2480 840 0 0 {name=l69 sig_type=std_logic lab=repn}
C {lab_pin.sym} 2520 870 0 1 {name=l70 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2520 840 0 1 {name=l71 sig_type=std_logic lab=vssa}
T {replica of output nmos at 1/9} 2440 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1160 0 0 {name=MP10 l=0.4u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 1 {name=l72 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 1160 0 0 {name=l73 sig_type=std_logic lab=repp}
C {lab_pin.sym} 20 1190 0 1 {name=l74 sig_type=std_logic lab=repp}
C {lab_pin.sym} 20 1160 0 1 {name=l75 sig_type=std_logic lab=vdda}
T {replica of output pmos at 1/9} -60 1210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1160 0 0 {name=MP11 l=0.4u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1130 0 1 {name=l76 sig_type=std_logic lab=repp}
C {lab_pin.sym} 480 1160 0 0 {name=l77 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 520 1190 0 1 {name=l78 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 520 1160 0 1 {name=l79 sig_type=std_logic lab=vdda}
T {replica of floating pmos} 440 1210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1160 0 0 {name=MN2 l=0.5u w=2.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1130 0 1 {name=l200 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 980 1160 0 0 {name=l201 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1020 1190 0 1 {name=l202 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1020 1160 0 1 {name=l203 sig_type=std_logic lab=vssa}
T {pmos replica sink 10 uA, divided with ibamp in the slow range, in triode at ss_cold fast} 940 1210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1160 0 0 {name=MN12 l=0.4u w=36u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1130 0 1 {name=l82 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1480 1160 0 0 {name=l83 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1520 1190 0 1 {name=l84 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1520 1160 0 1 {name=l85 sig_type=std_logic lab=vssa}
T {output nmos 90 uA, l=0.4u for low threshold, gm for the second pole} 1440 1210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1160 0 0 {name=MN13 l=0.4u w=36u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1130 0 1 {name=l86 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1980 1160 0 0 {name=l87 sig_type=std_logic lab=xn}
C {lab_pin.sym} 2020 1190 0 1 {name=l88 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2020 1160 0 1 {name=l89 sig_type=std_logic lab=vssa}
T {output nmos 90 uA, l=0.4u for low threshold, gm for the second pole} 1940 1210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1160 0 0 {name=MP14 l=0.4u w=108u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 1130 0 1 {name=l90 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2480 1160 0 0 {name=l91 sig_type=std_logic lab=yp}
C {lab_pin.sym} 2520 1190 0 1 {name=l92 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2520 1160 0 1 {name=l93 sig_type=std_logic lab=vdda}
T {output pmos 90 uA, wide for low vsg, gm for the second pole} 2440 1210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1480 0 0 {name=MP15 l=0.4u w=108u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1450 0 1 {name=l94 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 1480 0 0 {name=l95 sig_type=std_logic lab=yn}
C {lab_pin.sym} 20 1510 0 1 {name=l96 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 1480 0 1 {name=l97 sig_type=std_logic lab=vdda}
T {output pmos 90 uA, wide for low vsg, gm for the second pole} -60 1530 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 500 1480 0 0 {name=R3 w=1u l=15u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 1450 0 1 {name=l98 sig_type=std_logic lab=outp}
C {lab_pin.sym} 500 1510 0 1 {name=l99 sig_type=std_logic lab=zp}
T {nulling resistor 3.9 kohm} 440 1530 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1480 0 0 {name=C1 model=cap_cmim w=12.5u l=12.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1450 0 1 {name=l100 sig_type=std_logic lab=zp}
C {lab_pin.sym} 1000 1510 0 1 {name=l101 sig_type=std_logic lab=xp}
T {miller cap 0.24 pf to nmos gate, small for the loop's speed} 940 1530 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1500 1480 0 0 {name=R4 w=1u l=15u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1450 0 1 {name=l102 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1500 1510 0 1 {name=l103 sig_type=std_logic lab=zn}
T {nulling resistor 3.9 kohm} 1440 1530 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2000 1480 0 0 {name=C2 model=cap_cmim w=12.5u l=12.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1450 0 1 {name=l104 sig_type=std_logic lab=zn}
C {lab_pin.sym} 2000 1510 0 1 {name=l105 sig_type=std_logic lab=xn}
T {miller cap 0.24 pf to nmos gate, small for the loop's speed} 1940 1530 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2500 1480 0 0 {name=C3 model=cap_cmim w=12.5u l=12.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2500 1450 0 1 {name=l106 sig_type=std_logic lab=zp}
C {lab_pin.sym} 2500 1510 0 1 {name=l107 sig_type=std_logic lab=yp}
T {miller cap 0.24 pf to pmos gate, small for the loop's speed} 2440 1530 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 1800 0 0 {name=C4 model=cap_cmim w=12.5u l=12.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1770 0 1 {name=l108 sig_type=std_logic lab=zn}
C {lab_pin.sym} 0 1830 0 1 {name=l109 sig_type=std_logic lab=yn}
T {miller cap 0.24 pf to pmos gate, small for the loop's speed} -60 1850 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 500 1800 0 0 {name=R1 w=0.5u l=40u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 1770 0 1 {name=l110 sig_type=std_logic lab=outp}
C {lab_pin.sym} 500 1830 0 1 {name=l111 sig_type=std_logic lab=cms}
T {cm sense 20 kohm} 440 1850 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1000 1800 0 0 {name=R2 w=0.5u l=40u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1770 0 1 {name=l112 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1000 1830 0 1 {name=l113 sig_type=std_logic lab=cms}
T {cm sense 20 kohm} 940 1850 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1800 0 0 {name=C7 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1770 0 1 {name=l114 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1500 1830 0 1 {name=l115 sig_type=std_logic lab=cms}
T {cm sense bypass} 1440 1850 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2000 1800 0 0 {name=C8 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1770 0 1 {name=l116 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2000 1830 0 1 {name=l117 sig_type=std_logic lab=cms}
T {cm sense bypass} 1940 1850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1800 0 0 {name=MP16 l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 1770 0 1 {name=l118 sig_type=std_logic lab=cmt}
C {lab_pin.sym} 2480 1800 0 0 {name=l119 sig_type=std_logic lab=cms}
C {lab_pin.sym} 2520 1830 0 1 {name=l120 sig_type=std_logic lab=cmfo}
C {lab_pin.sym} 2520 1800 0 1 {name=l121 sig_type=std_logic lab=cmt}
T {cmfb pair, weak inversion for gain} 2440 1850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2120 0 0 {name=MP17 l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2090 0 1 {name=l122 sig_type=std_logic lab=cmt}
C {lab_pin.sym} -20 2120 0 0 {name=l123 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 20 2150 0 1 {name=l124 sig_type=std_logic lab=cmr}
C {lab_pin.sym} 20 2120 0 1 {name=l125 sig_type=std_logic lab=cmt}
T {cmfb pair, weak inversion for gain} -60 2170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2120 0 0 {name=MN5 l=0.5u w=2.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2090 0 1 {name=l126 sig_type=std_logic lab=cmfo}
C {lab_pin.sym} 480 2120 0 0 {name=l127 sig_type=std_logic lab=cmfo}
C {lab_pin.sym} 520 2150 0 1 {name=l128 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 520 2120 0 1 {name=l129 sig_type=std_logic lab=vssa}
T {cmfb diode 10 uA, 1 to 2 with the sinks} 440 2170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2120 0 0 {name=MN6 l=0.5u w=2.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2090 0 1 {name=l130 sig_type=std_logic lab=cmr}
C {lab_pin.sym} 980 2120 0 0 {name=l131 sig_type=std_logic lab=cmr}
C {lab_pin.sym} 1020 2150 0 1 {name=l132 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1020 2120 0 1 {name=l133 sig_type=std_logic lab=vssa}
T {cmfb diode, matches xmn5} 940 2170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2120 0 0 {name=MP7 l=1u w=10u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2090 0 1 {name=l204 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1480 2120 0 0 {name=l205 sig_type=std_logic lab=ibamp}
C {lab_pin.sym} 1520 2150 0 1 {name=l206 sig_type=std_logic lab=rtail}
C {lab_pin.sym} 1520 2120 0 1 {name=l207 sig_type=std_logic lab=vdda}
T {replica tail 20 uA, a quarter of the tail} 1440 2170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2120 0 0 {name=MP18 l=0.4u w=15u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2090 0 1 {name=l208 sig_type=std_logic lab=rtail}
C {lab_pin.sym} 1980 2120 0 0 {name=l209 sig_type=std_logic lab=inp}
C {lab_pin.sym} 2020 2150 0 1 {name=l210 sig_type=std_logic lab=rd}
C {lab_pin.sym} 2020 2120 0 1 {name=l211 sig_type=std_logic lab=rtail}
T {replica pair, a quarter of the input pair} 1940 2170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 2120 0 0 {name=MP19 l=0.4u w=15u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 2090 0 1 {name=l212 sig_type=std_logic lab=rtail}
C {lab_pin.sym} 2480 2120 0 0 {name=l213 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2520 2150 0 1 {name=l214 sig_type=std_logic lab=rd}
C {lab_pin.sym} 2520 2120 0 1 {name=l215 sig_type=std_logic lab=rtail}
T {replica pair, a quarter of the input pair} 2440 2170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2440 0 0 {name=MN1 l=1u w=2.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2410 0 1 {name=l216 sig_type=std_logic lab=rd}
C {lab_pin.sym} -20 2440 0 0 {name=l217 sig_type=std_logic lab=rd}
C {lab_pin.sym} 20 2470 0 1 {name=l218 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 2440 0 1 {name=l219 sig_type=std_logic lab=vssa}
T {replica diode 20 uA, l=1u for the gain at xp} -60 2490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2440 0 0 {name=MN14 l=1u w=2.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2410 0 1 {name=l220 sig_type=std_logic lab=xp}
C {lab_pin.sym} 480 2440 0 0 {name=l221 sig_type=std_logic lab=rd}
C {lab_pin.sym} 520 2470 0 1 {name=l222 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 520 2440 0 1 {name=l223 sig_type=std_logic lab=vssa}
T {40 uA load, cancels the tail conductance in the common mode, l=1u for gain} 440 2490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2440 0 0 {name=MN15 l=1u w=2.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2410 0 1 {name=l224 sig_type=std_logic lab=xn}
C {lab_pin.sym} 980 2440 0 0 {name=l225 sig_type=std_logic lab=rd}
C {lab_pin.sym} 1020 2470 0 1 {name=l226 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1020 2440 0 1 {name=l227 sig_type=std_logic lab=vssa}
T {40 uA load, cancels the tail conductance in the common mode, l=1u for gain} 940 2490 0 0 0.15 0.15 {}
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
