v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MP0 l=1u w=10u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l0 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 200 0 0 {name=l1 sig_type=std_logic lab=ibcmi}
C {lab_pin.sym} 20 230 0 1 {name=l2 sig_type=std_logic lab=ibcmi}
C {lab_pin.sym} 20 200 0 1 {name=l3 sig_type=std_logic lab=vdda}
T {ibcmi diode, 5 uA unit} -60 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 200 0 0 {name=MP1 l=1u w=10u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l4 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 480 200 0 0 {name=l5 sig_type=std_logic lab=ibcmi}
C {lab_pin.sym} 520 230 0 1 {name=l6 sig_type=std_logic lab=tail}
C {lab_pin.sym} 520 200 0 1 {name=l7 sig_type=std_logic lab=vdda}
T {amplifier tail 10 uA} 440 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MP2 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l8 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 980 200 0 0 {name=l9 sig_type=std_logic lab=ibcmi}
C {lab_pin.sym} 1020 230 0 1 {name=l10 sig_type=std_logic lab=ya}
C {lab_pin.sym} 1020 200 0 1 {name=l11 sig_type=std_logic lab=vdda}
T {class-ab feed 5 uA} 940 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=MP3 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l12 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1480 200 0 0 {name=l13 sig_type=std_logic lab=ibcmi}
C {lab_pin.sym} 1520 230 0 1 {name=l14 sig_type=std_logic lab=vbnf}
C {lab_pin.sym} 1520 200 0 1 {name=l15 sig_type=std_logic lab=vdda}
T {nmos replica branch 5 uA} 1440 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=MP4 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l16 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1980 200 0 0 {name=l17 sig_type=std_logic lab=ibcmi}
C {lab_pin.sym} 2020 230 0 1 {name=l18 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2020 200 0 1 {name=l19 sig_type=std_logic lab=vdda}
T {sink bias 5 uA} 1940 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 200 0 0 {name=MN0 l=2u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 170 0 1 {name=l20 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2480 200 0 0 {name=l21 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2520 230 0 1 {name=l22 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2520 200 0 1 {name=l23 sig_type=std_logic lab=vssa}
T {sink diode} 2440 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MP5 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l24 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 520 0 0 {name=l25 sig_type=std_logic lab=sump}
C {lab_pin.sym} 20 550 0 1 {name=l26 sig_type=std_logic lab=dsense}
C {lab_pin.sym} 20 520 0 1 {name=l27 sig_type=std_logic lab=tail}
T {sense of sump, small gate on the summing node} -60 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 520 0 0 {name=MP6 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 490 0 1 {name=l28 sig_type=std_logic lab=tail}
C {lab_pin.sym} 480 520 0 0 {name=l29 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 520 550 0 1 {name=l30 sig_type=std_logic lab=dsense}
C {lab_pin.sym} 520 520 0 1 {name=l31 sig_type=std_logic lab=tail}
T {sense of sumn, small gate on the summing node} 440 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 520 0 0 {name=MP7 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 490 0 1 {name=l32 sig_type=std_logic lab=tail}
C {lab_pin.sym} 980 520 0 0 {name=l33 sig_type=std_logic lab=vsum}
C {lab_pin.sym} 1020 550 0 1 {name=l34 sig_type=std_logic lab=loopout}
C {lab_pin.sym} 1020 520 0 1 {name=l35 sig_type=std_logic lab=tail}
T {vsum side, matches the sense pair} 940 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 520 0 0 {name=MP7B l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 490 0 1 {name=l36 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1480 520 0 0 {name=l37 sig_type=std_logic lab=vsum}
C {lab_pin.sym} 1520 550 0 1 {name=l38 sig_type=std_logic lab=loopout}
C {lab_pin.sym} 1520 520 0 1 {name=l39 sig_type=std_logic lab=tail}
T {vsum side, matches the sense pair} 1440 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 520 0 0 {name=MN3 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 490 0 1 {name=l40 sig_type=std_logic lab=dsense}
C {lab_pin.sym} 1980 520 0 0 {name=l41 sig_type=std_logic lab=dsense}
C {lab_pin.sym} 2020 550 0 1 {name=l42 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2020 520 0 1 {name=l43 sig_type=std_logic lab=vssa}
T {mirror load, l=4u for gain} 1940 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 520 0 0 {name=MN4 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 490 0 1 {name=l44 sig_type=std_logic lab=loopout}
C {lab_pin.sym} 2480 520 0 0 {name=l45 sig_type=std_logic lab=dsense}
C {lab_pin.sym} 2520 550 0 1 {name=l46 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2520 520 0 1 {name=l47 sig_type=std_logic lab=vssa}
T {mirror load, l=4u for gain} 2440 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=MN1 l=2u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l48 sig_type=std_logic lab=loopin}
C {lab_pin.sym} -20 840 0 0 {name=l49 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 870 0 1 {name=l50 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 840 0 1 {name=l51 sig_type=std_logic lab=vssa}
T {class-ab sink 5 uA} -60 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 840 0 0 {name=MN5 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 810 0 1 {name=l52 sig_type=std_logic lab=ya}
C {lab_pin.sym} 480 840 0 0 {name=l53 sig_type=std_logic lab=vbnf}
C {lab_pin.sym} 520 870 0 1 {name=l54 sig_type=std_logic lab=loopin}
C {lab_pin.sym} 520 840 0 1 {name=l55 sig_type=std_logic lab=vssa}
T {floating nmos} 440 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 840 0 0 {name=MP8 l=1u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 810 0 1 {name=l56 sig_type=std_logic lab=ya}
C {lab_pin.sym} 980 840 0 0 {name=l57 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 1020 870 0 1 {name=l58 sig_type=std_logic lab=loopin}
C {lab_pin.sym} 1020 840 0 1 {name=l59 sig_type=std_logic lab=vdda}
T {floating pmos} 940 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 840 0 0 {name=MN6 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 810 0 1 {name=l60 sig_type=std_logic lab=vbnf}
C {lab_pin.sym} 1480 840 0 0 {name=l61 sig_type=std_logic lab=vbnf}
C {lab_pin.sym} 1520 870 0 1 {name=l62 sig_type=std_logic lab=repn}
C {lab_pin.sym} 1520 840 0 1 {name=l63 sig_type=std_logic lab=vssa}
T {replica of floating nmos} 1440 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 840 0 0 {name=MN7 l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 810 0 1 {name=l64 sig_type=std_logic lab=repn}
C {lab_pin.sym} 1980 840 0 0 {name=l65 sig_type=std_logic lab=repn}
C {lab_pin.sym} 2020 870 0 1 {name=l66 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2020 840 0 1 {name=l67 sig_type=std_logic lab=vssa}
T {replica of output nmos} 1940 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 840 0 0 {name=MP9 l=2u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 810 0 1 {name=l68 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2480 840 0 0 {name=l69 sig_type=std_logic lab=repp}
C {lab_pin.sym} 2520 870 0 1 {name=l70 sig_type=std_logic lab=repp}
C {lab_pin.sym} 2520 840 0 1 {name=l71 sig_type=std_logic lab=vdda}
T {replica of output pmos} 2440 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1160 0 0 {name=MP10 l=1u w=24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 1 {name=l72 sig_type=std_logic lab=repp}
C {lab_pin.sym} -20 1160 0 0 {name=l73 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 20 1190 0 1 {name=l74 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 20 1160 0 1 {name=l75 sig_type=std_logic lab=vdda}
T {replica of floating pmos} -60 1210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1160 0 0 {name=MN10 l=2u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1130 0 1 {name=l200 sig_type=std_logic lab=vbpf}
C {lab_pin.sym} 480 1160 0 0 {name=l201 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 520 1190 0 1 {name=l202 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 520 1160 0 1 {name=l203 sig_type=std_logic lab=vssa}
T {pmos replica sink 5 uA, divided with ibcmi in the slow range, in triode at ss_cold fast} 440 1210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1160 0 0 {name=MN8 l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1130 0 1 {name=l78 sig_type=std_logic lab=sump}
C {lab_pin.sym} 980 1160 0 0 {name=l79 sig_type=std_logic lab=loopin}
C {lab_pin.sym} 1020 1190 0 1 {name=l80 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1020 1160 0 1 {name=l81 sig_type=std_logic lab=vssa}
T {sink up to 92 uA, l=2u for matching} 940 1210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1160 0 0 {name=MN9 l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1130 0 1 {name=l82 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 1480 1160 0 0 {name=l83 sig_type=std_logic lab=loopin}
C {lab_pin.sym} 1520 1190 0 1 {name=l84 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1520 1160 0 1 {name=l85 sig_type=std_logic lab=vssa}
T {sink up to 92 uA, l=2u for matching} 1440 1210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1160 0 0 {name=MP11 l=2u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1130 0 1 {name=l86 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1980 1160 0 0 {name=l87 sig_type=std_logic lab=ya}
C {lab_pin.sym} 2020 1190 0 1 {name=l88 sig_type=std_logic lab=sump}
C {lab_pin.sym} 2020 1160 0 1 {name=l89 sig_type=std_logic lab=vdda}
T {source up to 92 uA, l=2u for matching} 1940 1210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1160 0 0 {name=MP12 l=2u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 1130 0 1 {name=l90 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2480 1160 0 0 {name=l91 sig_type=std_logic lab=ya}
C {lab_pin.sym} 2520 1190 0 1 {name=l92 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 2520 1160 0 1 {name=l93 sig_type=std_logic lab=vdda}
T {source up to 92 uA, l=2u for matching} 2440 1210 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 1480 0 0 {name=C1 model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1450 0 1 {name=l94 sig_type=std_logic lab=loopin}
C {lab_pin.sym} 0 1510 0 1 {name=l95 sig_type=std_logic lab=vssa}
T {dominant pole of the loop, 3 pf} -60 1530 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 500 1480 0 0 {name=C2 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 500 1450 0 1 {name=l96 sig_type=std_logic lab=ya}
C {lab_pin.sym} 500 1510 0 1 {name=l97 sig_type=std_logic lab=loopin}
T {ties the two output gates at high frequency} 440 1530 0 0 0.15 0.15 {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=vdda}
C {iopin.sym} -400 30 0 0 {name=p1 lab=vssa}
C {iopin.sym} -400 60 0 0 {name=p2 lab=sump}
C {iopin.sym} -400 90 0 0 {name=p3 lab=sumn}
C {ipin.sym} -400 120 0 0 {name=p4 lab=vsum}
C {iopin.sym} -400 150 0 0 {name=p5 lab=ibcmi}
C {opin.sym} -400 180 0 0 {name=p6 lab=loopout}
C {ipin.sym} -400 210 0 0 {name=p7 lab=loopin}
