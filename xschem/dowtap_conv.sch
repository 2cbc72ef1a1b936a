v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p0 lab=vdda}
C {iopin.sym} -400 -370 0 0 {name=p1 lab=vssa}
C {iopin.sym} -400 -340 0 0 {name=p2 lab=iin}
C {opin.sym} -400 -310 0 0 {name=p3 lab=iout}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=ibconv}
C {iopin.sym} -400 -250 0 0 {name=p5 lab=ibmid}
C {opin.sym} -400 -220 0 0 {name=p6 lab=rga}
C {ipin.sym} -400 -190 0 0 {name=p7 lab=rgb}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MD l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=nmd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibmid}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdda}
T {FS input, Vdsat near 0.15 V at 10 uA} -60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MDC l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cascode of the FS input, same l as the cell cascode} 340 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 30 0 1 {name=l5 sig_type=std_logic lab=ibmid}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 420 -30 0 1 {name=l7 sig_type=std_logic lab=nmd}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=vdda}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C1 model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l9 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 800 30 0 1 {name=l10 sig_type=std_logic lab=ibmid}
T {pmos gates held to vdda} 740 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MO l=1u w=8u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l11 sig_type=std_logic lab=nmo}
C {lab_pin.sym} 1180 0 0 0 {name=l12 sig_type=std_logic lab=ibmid}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1220 0 0 1 {name=l14 sig_type=std_logic lab=vdda}
T {2 FS = Ib - FS} 1140 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MOC l=0.5u w=8u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l15 sig_type=std_logic lab=iout}
C {lab_pin.sym} 1580 0 0 0 {name=l16 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 sig_type=std_logic lab=nmo}
C {lab_pin.sym} 1620 0 0 1 {name=l18 sig_type=std_logic lab=vdda}
T {cascode, keeps the gain error off the bus voltage} 1540 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MN l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l19 sig_type=std_logic lab=nmn}
C {lab_pin.sym} 1980 0 0 0 {name=l20 sig_type=std_logic lab=ibmid}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2020 0 0 1 {name=l22 sig_type=std_logic lab=vdda}
T {FS / 4 into the reference stack} 1940 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MNC l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cascode of the sink bias branch} -60 310 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 290 0 1 {name=l23 sig_type=std_logic lab=vnb}
C {lab_pin.sym} -20 260 0 0 {name=l24 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 20 230 0 1 {name=l25 sig_type=std_logic lab=nmn}
C {lab_pin.sym} 20 260 0 1 {name=l26 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 260 0 0 {name=MRC l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l27 sig_type=std_logic lab=vnb}
C {lab_pin.sym} 380 260 0 0 {name=l28 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 420 290 0 1 {name=l29 sig_type=std_logic lab=vref}
C {lab_pin.sym} 420 260 0 1 {name=l30 sig_type=std_logic lab=vssa}
T {replica of one Mc unit} 340 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 260 0 0 {name=MR l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=l31 sig_type=std_logic lab=vref}
C {lab_pin.sym} 780 260 0 0 {name=l32 sig_type=std_logic lab=vnb}
C {lab_pin.sym} 820 290 0 1 {name=l33 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 820 260 0 1 {name=l34 sig_type=std_logic lab=vssa}
T {replica of one Ib unit, 2.5 uA} 740 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 260 0 0 {name=MBP l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bias branch for the cascode gates, FS/4} 1140 310 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 290 0 1 {name=l35 sig_type=std_logic lab=nmb}
C {lab_pin.sym} 1180 260 0 0 {name=l36 sig_type=std_logic lab=ibmid}
C {lab_pin.sym} 1220 230 0 1 {name=l37 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1220 260 0 1 {name=l38 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 260 0 0 {name=MBPC l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {its cascode} 1540 310 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 290 0 1 {name=l39 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1580 260 0 0 {name=l40 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 1620 230 0 1 {name=l41 sig_type=std_logic lab=nmb}
C {lab_pin.sym} 1620 260 0 1 {name=l42 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 260 0 0 {name=MBC l=0.3u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 230 0 1 {name=l43 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1980 260 0 0 {name=l44 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 2020 290 0 1 {name=l45 sig_type=std_logic lab=nbc}
C {lab_pin.sym} 2020 260 0 1 {name=l46 sig_type=std_logic lab=vssa}
T {Mc units, weak inversion} 1940 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MBC2 l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l47 sig_type=std_logic lab=nbc}
C {lab_pin.sym} -20 520 0 0 {name=l48 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 20 550 0 1 {name=l49 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 520 0 1 {name=l50 sig_type=std_logic lab=vssa}
T {weak device in triode, sets vref in both ranges} -60 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 520 0 0 {name=MPC l=3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 550 0 1 {name=l51 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 380 520 0 0 {name=l52 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 420 490 0 1 {name=l53 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 420 520 0 1 {name=l54 sig_type=std_logic lab=vdda}
T {pmos cascode gate} 340 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 520 0 0 {name=MPN l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 490 0 1 {name=l55 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 780 520 0 0 {name=l56 sig_type=std_logic lab=vnb}
C {lab_pin.sym} 820 550 0 1 {name=l57 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 820 520 0 1 {name=l58 sig_type=std_logic lab=vssa}
T {one Ib unit, 2.5 uA} 740 570 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 520 0 0 {name=C2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 490 0 1 {name=l59 sig_type=std_logic lab=vnb}
C {lab_pin.sym} 1200 550 0 1 {name=l60 sig_type=std_logic lab=vssa}
T {holds vnb against the iin swing through the Ib sink Cgd} 1140 570 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 520 0 0 {name=C3 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
T {decouples vpc to vdda} 1540 570 0 0 0.15 0.15 {}
C {lab_pin.sym} 1600 490 0 1 {name=l61 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1600 550 0 1 {name=l62 sig_type=std_logic lab=vpc}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 520 0 0 {name=MIB l=2u w=4u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 490 0 1 {name=l63 sig_type=std_logic lab=iin}
C {lab_pin.sym} 1980 520 0 0 {name=l64 sig_type=std_logic lab=vnb}
C {lab_pin.sym} 2020 550 0 1 {name=l65 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2020 520 0 1 {name=l66 sig_type=std_logic lab=vssa}
T {Ib = 3 FS, twelve units} 1940 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MC l=0.3u w=1u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l67 sig_type=std_logic lab=iout}
C {lab_pin.sym} -20 780 0 0 {name=l68 sig_type=std_logic lab=rgb}
C {lab_pin.sym} 20 810 0 1 {name=l69 sig_type=std_logic lab=iin}
C {lab_pin.sym} 20 780 0 1 {name=l70 sig_type=std_logic lab=vssa}
T {cascode, weak inversion for gm} -60 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 780 0 0 {name=MBA l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 810 0 1 {name=l71 sig_type=std_logic lab=ibconv}
C {lab_pin.sym} 380 780 0 0 {name=l72 sig_type=std_logic lab=ibconv}
C {lab_pin.sym} 420 750 0 1 {name=l73 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 420 780 0 1 {name=l74 sig_type=std_logic lab=vdda}
T {amplifier bias input} 340 830 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 780 0 0 {name=C4 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
T {decouples the ibconv diode to vdda} 740 830 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 750 0 1 {name=l75 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 800 810 0 1 {name=l76 sig_type=std_logic lab=ibconv}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 780 0 0 {name=MT l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 810 0 1 {name=l77 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1180 780 0 0 {name=l78 sig_type=std_logic lab=ibconv}
C {lab_pin.sym} 1220 750 0 1 {name=l79 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1220 780 0 1 {name=l80 sig_type=std_logic lab=vdda}
T {10 uA tail} 1140 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 780 0 0 {name=MA1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 810 0 1 {name=l81 sig_type=std_logic lab=rga}
C {lab_pin.sym} 1580 780 0 0 {name=l82 sig_type=std_logic lab=iin}
C {lab_pin.sym} 1620 750 0 1 {name=l83 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1620 780 0 1 {name=l84 sig_type=std_logic lab=vdda}
T {input pair, low input common mode} 1540 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 780 0 0 {name=MA2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reference side of the pair, matched to MA1} 1940 830 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 810 0 1 {name=l85 sig_type=std_logic lab=nl}
C {lab_pin.sym} 1980 780 0 0 {name=l86 sig_type=std_logic lab=vref}
C {lab_pin.sym} 2020 750 0 1 {name=l87 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2020 780 0 1 {name=l88 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=ML1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mirror load, matched to ML2} -60 1090 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1010 0 1 {name=l89 sig_type=std_logic lab=rga}
C {lab_pin.sym} -20 1040 0 0 {name=l90 sig_type=std_logic lab=nl}
C {lab_pin.sym} 20 1070 0 1 {name=l91 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 1040 0 1 {name=l92 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1040 0 0 {name=ML2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1010 0 1 {name=l93 sig_type=std_logic lab=nl}
C {lab_pin.sym} 380 1040 0 0 {name=l94 sig_type=std_logic lab=nl}
C {lab_pin.sym} 420 1070 0 1 {name=l95 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 420 1040 0 1 {name=l96 sig_type=std_logic lab=vssa}
T {mirror load} 340 1090 0 0 0.15 0.15 {}
