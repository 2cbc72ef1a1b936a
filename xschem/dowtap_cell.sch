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
C {ipin.sym} -400 -390 0 0 {name=p7 lab=clr}
C {ipin.sym} -400 -360 0 0 {name=p8 lab=vbp}
C {ipin.sym} -400 -330 0 0 {name=p9 lab=vbpc}
C {opin.sym} -400 -300 0 0 {name=p10 lab=rdy}
C {ipin.sym} -400 -270 0 0 {name=p11 lab=idle}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MJ l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=nj}
C {lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 0 0 0 {name=l4 sig_type=std_logic lab=vbp}
T {J source, copy of the bias replica (fixed size)} 90 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MJC l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l5 sig_type=std_logic lab=nj}
C {lab_pin.sym} 20 250 0 1 {name=l6 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 220 0 1 {name=l7 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 220 0 0 {name=l8 sig_type=std_logic lab=vbpc}
T {J cascode, copy of the bias replica (fixed size)} 90 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MC l=0.5u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l9 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 470 0 1 {name=l10 sig_type=std_logic lab=d}
C {lab_pin.sym} 20 440 0 1 {name=l11 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -20 440 0 0 {name=l12 sig_type=std_logic lab=vbnc}
T {memory cascode, wide for a low Vdsat so it stays saturated with q at vsum and J + FS} 90 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MM l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l13 sig_type=std_logic lab=d}
C {lab_pin.sym} 20 690 0 1 {name=l14 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 660 0 1 {name=l15 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -20 660 0 0 {name=l16 sig_type=std_logic lab=g}
T {memory, fixed size (vsum replica)} 90 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 880 0 0 {name=CG model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 0 850 0 1 {name=l17 sig_type=std_logic lab=g}
C {lab_pin.sym} 0 910 0 1 {name=l18 sig_type=std_logic lab=vssa}
T {about 300 fF on the gate, cuts charge injection and droop by 6 while the write still settles in W} 90 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MBP l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l19 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 1130 0 1 {name=l20 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 20 1100 0 1 {name=l21 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 1100 0 0 {name=l22 sig_type=std_logic lab=vbp}
T {about J/20 for the cascode bias} 90 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1320 0 0 {name=MB1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l23 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 20 1350 0 1 {name=l24 sig_type=std_logic lab=vbnx}
C {lab_pin.sym} 20 1320 0 1 {name=l25 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -20 1320 0 0 {name=l26 sig_type=std_logic lab=vbnc}
T {cascode replica at J/16, same density as MC} 90 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1540 0 0 {name=MB2 l=1.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1510 0 1 {name=l27 sig_type=std_logic lab=vbnx}
C {lab_pin.sym} 20 1570 0 1 {name=l28 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 1540 0 1 {name=l29 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -20 1540 0 0 {name=l30 sig_type=std_logic lab=vbnc}
T {sets the memory drain to 0.15 to 0.2 V fast, 0.07 to 0.12 V slow} 90 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CB model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l31 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 600 30 0 1 {name=l32 sig_type=std_logic lab=vssa}
T {about 220 fF, holds vbnc against the q steps coupled through MC so the held current has no slow tail} 690 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 220 0 0 {name=MS1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 190 0 1 {name=l33 sig_type=std_logic lab=q}
C {lab_pin.sym} 620 250 0 1 {name=l34 sig_type=std_logic lab=g}
C {lab_pin.sym} 620 220 0 1 {name=l35 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 580 220 0 0 {name=l36 sig_type=std_logic lab=s1n}
T {S1 n half, opens last, 1u sets the charge that the p half cancels} 690 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 440 0 0 {name=MS1P l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 410 0 1 {name=l37 sig_type=std_logic lab=g}
C {lab_pin.sym} 620 470 0 1 {name=l38 sig_type=std_logic lab=q}
C {lab_pin.sym} 620 440 0 1 {name=l39 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 580 440 0 0 {name=l40 sig_type=std_logic lab=s1p}
T {S1 p half, 1.2u so its charge cancels that of the n half (no dummy), conducts where the n half fades} 690 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 660 0 0 {name=MBN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 630 0 1 {name=l41 sig_type=std_logic lab=bus}
C {lab_pin.sym} 620 690 0 1 {name=l42 sig_type=std_logic lab=q}
C {lab_pin.sym} 620 660 0 1 {name=l43 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 580 660 0 0 {name=l44 sig_type=std_logic lab=bn}
T {bus switch n half, 10 uA drop under 30 mV at tt} 690 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 880 0 0 {name=MBPS l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 850 0 1 {name=l45 sig_type=std_logic lab=q}
C {lab_pin.sym} 620 910 0 1 {name=l46 sig_type=std_logic lab=bus}
C {lab_pin.sym} 620 880 0 1 {name=l47 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 580 880 0 0 {name=l48 sig_type=std_logic lab=bp}
T {bus switch p half, balances the n charge on q} 690 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1100 0 0 {name=MLC l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1070 0 1 {name=l49 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 620 1130 0 1 {name=l50 sig_type=std_logic lab=k}
C {lab_pin.sym} 620 1100 0 1 {name=l51 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 580 1100 0 0 {name=l52 sig_type=std_logic lab=clr}
T {series pair} 690 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1320 0 0 {name=MLW l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1290 0 1 {name=l53 sig_type=std_logic lab=k}
C {lab_pin.sym} 620 1350 0 1 {name=l54 sig_type=std_logic lab=s1p}
C {lab_pin.sym} 620 1320 0 1 {name=l55 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 580 1320 0 0 {name=l56 sig_type=std_logic lab=wr}
T {series pair, opens S1 quickly at the end of W} 690 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1540 0 0 {name=MLI l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1510 0 1 {name=l57 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 620 1570 0 1 {name=l58 sig_type=std_logic lab=s1p}
C {lab_pin.sym} 620 1540 0 1 {name=l59 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 580 1540 0 0 {name=l60 sig_type=std_logic lab=idle}
T {light load} 690 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l61 sig_type=std_logic lab=s1p}
C {lab_pin.sym} 1220 30 0 1 {name=l62 sig_type=std_logic lab=m}
C {lab_pin.sym} 1220 0 0 1 {name=l63 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 1180 0 0 0 {name=l64 sig_type=std_logic lab=idle}
T {weak, so s1p falls slowly and rdy is low before the S1 p half conducts} 1290 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 220 0 0 {name=MNW l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 190 0 1 {name=l65 sig_type=std_logic lab=m}
C {lab_pin.sym} 1220 250 0 1 {name=l66 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 1220 220 0 1 {name=l67 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 1180 220 0 0 {name=l68 sig_type=std_logic lab=wr}
T {as MNI} 1290 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 440 0 0 {name=MNC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 410 0 1 {name=l69 sig_type=std_logic lab=m}
C {lab_pin.sym} 1220 470 0 1 {name=l70 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 1220 440 0 1 {name=l71 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 1180 440 0 0 {name=l72 sig_type=std_logic lab=clr}
T {as MNI} 1290 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 660 0 0 {name=MIP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l73 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1220 690 0 1 {name=l74 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 1220 660 0 1 {name=l75 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1180 660 0 0 {name=l76 sig_type=std_logic lab=s1p}
T {closes the S1 n half and pulls rdy low early in the slow fall of s1p} 1290 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 880 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 850 0 1 {name=l77 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 1220 910 0 1 {name=l78 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 1220 880 0 1 {name=l79 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 1180 880 0 0 {name=l80 sig_type=std_logic lab=s1p}
T {light load} 1290 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1100 0 0 {name=MUP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 1 {name=l81 sig_type=std_logic lab=wr}
C {lab_pin.sym} 1220 1130 0 1 {name=l82 sig_type=std_logic lab=u}
C {lab_pin.sym} 1220 1100 0 1 {name=l83 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1180 1100 0 0 {name=l84 sig_type=std_logic lab=s1p}
T {fed from wr, so u cannot rise at the release of clr} 1290 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1320 0 0 {name=MUS l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1290 0 1 {name=l85 sig_type=std_logic lab=u}
C {lab_pin.sym} 1220 1350 0 1 {name=l86 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 1220 1320 0 1 {name=l87 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 1180 1320 0 0 {name=l88 sig_type=std_logic lab=s1p}
T {weak, with CU it sets the fall of u, the bus opens at least 200 ps after S1 at ff_hot} 1290 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1540 0 0 {name=CU l=1.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1510 0 1 {name=l89 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 1220 1570 0 1 {name=l90 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 1220 1540 0 1 {name=l91 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 1180 1540 0 0 {name=l92 sig_type=std_logic lab=u}
T {about 20 fF on u, so neither the wr edge nor the channel charge of MUS moves u far} 1290 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MUC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l93 sig_type=std_logic lab=u}
C {lab_pin.sym} 1820 30 0 1 {name=l94 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 1820 0 0 1 {name=l95 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 1780 0 0 0 {name=l96 sig_type=std_logic lab=clr}
T {keeps the bus open during clr} 1890 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 220 0 0 {name=MBIP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 190 0 1 {name=l97 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1820 250 0 1 {name=l98 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1820 220 0 1 {name=l99 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1780 220 0 0 {name=l100 sig_type=std_logic lab=u}
T {squares the slow edge of u} 1890 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 440 0 0 {name=MBIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 410 0 1 {name=l101 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1820 470 0 1 {name=l102 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 1820 440 0 1 {name=l103 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 1780 440 0 0 {name=l104 sig_type=std_logic lab=u}
T {squares the slow edge of u} 1890 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 660 0 0 {name=MBNP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 630 0 1 {name=l105 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1820 690 0 1 {name=l106 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1820 660 0 1 {name=l107 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1780 660 0 0 {name=l108 sig_type=std_logic lab=bp}
T {bus n gate, opens after the p half} 1890 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 880 0 0 {name=MBNN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 850 0 1 {name=l109 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1820 910 0 1 {name=l110 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 1820 880 0 1 {name=l111 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 1780 880 0 0 {name=l112 sig_type=std_logic lab=bp}
T {bus n gate, opens after the p half} 1890 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1100 0 0 {name=MRP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1070 0 1 {name=l113 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1820 1130 0 1 {name=l114 sig_type=std_logic lab=rdy}
C {lab_pin.sym} 1820 1100 0 1 {name=l115 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1780 1100 0 0 {name=l116 sig_type=std_logic lab=s1n}
T {fed from bp, light load} 1890 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1320 0 0 {name=MRS l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1290 0 1 {name=l117 sig_type=std_logic lab=rdy}
C {lab_pin.sym} 1820 1350 0 1 {name=l118 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 1820 1320 0 1 {name=l119 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 1780 1320 0 0 {name=l120 sig_type=std_logic lab=s1n}
T {pulls rdy low as S1 starts to close} 1890 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1540 0 0 {name=MRB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1510 0 1 {name=l121 sig_type=std_logic lab=rdy}
C {lab_pin.sym} 1820 1570 0 1 {name=l122 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 1820 1540 0 1 {name=l123 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 1780 1540 0 0 {name=l124 sig_type=std_logic lab=bn}
T {switches below the bus n half threshold, after the bus is open} 1890 1500 0 0 0.2 0.2 {}
