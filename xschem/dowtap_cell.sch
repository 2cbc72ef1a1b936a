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
T {S1 n half, 1u for a fast enough write at ss_cold} 690 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 440 0 0 {name=MS1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 410 0 1 {name=l37 sig_type=std_logic lab=g}
C {lab_pin.sym} 620 470 0 1 {name=l38 sig_type=std_logic lab=q}
C {lab_pin.sym} 620 440 0 1 {name=l39 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 580 440 0 0 {name=l40 sig_type=std_logic lab=s1p}
T {S1 p half, conducts where the n half fades near 0.5 V} 690 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 660 0 0 {name=MD1N l=0.13u w=0.27u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 630 0 1 {name=l41 sig_type=std_logic lab=g}
C {lab_pin.sym} 620 690 0 1 {name=l42 sig_type=std_logic lab=g}
C {lab_pin.sym} 620 660 0 1 {name=l43 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 580 660 0 0 {name=l44 sig_type=std_logic lab=d1n}
T {dummy, takes back the share of the n charge that reaches the gate} 690 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 880 0 0 {name=MD1P l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 850 0 1 {name=l45 sig_type=std_logic lab=g}
C {lab_pin.sym} 620 910 0 1 {name=l46 sig_type=std_logic lab=g}
C {lab_pin.sym} 620 880 0 1 {name=l47 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 580 880 0 0 {name=l48 sig_type=std_logic lab=d1p}
T {dummy of the p half} 690 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1100 0 0 {name=MBN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1070 0 1 {name=l49 sig_type=std_logic lab=bus}
C {lab_pin.sym} 620 1130 0 1 {name=l50 sig_type=std_logic lab=q}
C {lab_pin.sym} 620 1100 0 1 {name=l51 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 580 1100 0 0 {name=l52 sig_type=std_logic lab=bn}
T {bus switch n half, 10 uA drop under 30 mV at tt} 690 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1320 0 0 {name=MBPS l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1290 0 1 {name=l53 sig_type=std_logic lab=q}
C {lab_pin.sym} 620 1350 0 1 {name=l54 sig_type=std_logic lab=bus}
C {lab_pin.sym} 620 1320 0 1 {name=l55 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 580 1320 0 0 {name=l56 sig_type=std_logic lab=bp}
T {bus switch p half, balances the n charge on q} 690 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1540 0 0 {name=I1p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1510 0 1 {name=l57 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 620 1570 0 1 {name=l58 sig_type=std_logic lab=idleb}
C {lab_pin.sym} 620 1540 0 1 {name=l59 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 580 1540 0 0 {name=l60 sig_type=std_logic lab=idle}
T {min inverter, light load} 690 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=I1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l61 sig_type=std_logic lab=idleb}
C {lab_pin.sym} 1220 30 0 1 {name=l62 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 1220 0 0 1 {name=l63 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 1180 0 0 0 {name=l64 sig_type=std_logic lab=idle}
T {min inverter, light load} 1290 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 220 0 0 {name=I2p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 190 0 1 {name=l65 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1220 250 0 1 {name=l66 sig_type=std_logic lab=wrb}
C {lab_pin.sym} 1220 220 0 1 {name=l67 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1180 220 0 0 {name=l68 sig_type=std_logic lab=wr}
T {min inverter, light load} 1290 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 440 0 0 {name=I2n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 410 0 1 {name=l69 sig_type=std_logic lab=wrb}
C {lab_pin.sym} 1220 470 0 1 {name=l70 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 1220 440 0 1 {name=l71 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 1180 440 0 0 {name=l72 sig_type=std_logic lab=wr}
T {min inverter, light load} 1290 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 660 0 0 {name=N1p0 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l73 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1220 690 0 1 {name=l74 sig_type=std_logic lab=N1_s0}
C {lab_pin.sym} 1220 660 0 1 {name=l75 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1180 660 0 0 {name=l76 sig_type=std_logic lab=wr}
T {nor, light load} 1290 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 880 0 0 {name=N1p1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 850 0 1 {name=l77 sig_type=std_logic lab=N1_s0}
C {lab_pin.sym} 1220 910 0 1 {name=l78 sig_type=std_logic lab=wc}
C {lab_pin.sym} 1220 880 0 1 {name=l79 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1180 880 0 0 {name=l80 sig_type=std_logic lab=clr}
T {nor, light load} 1290 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1100 0 0 {name=N1n0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 1 {name=l81 sig_type=std_logic lab=wc}
C {lab_pin.sym} 1220 1130 0 1 {name=l82 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 1220 1100 0 1 {name=l83 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 1180 1100 0 0 {name=l84 sig_type=std_logic lab=wr}
T {nor, light load} 1290 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1320 0 0 {name=N1n1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1290 0 1 {name=l85 sig_type=std_logic lab=wc}
C {lab_pin.sym} 1220 1350 0 1 {name=l86 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 1220 1320 0 1 {name=l87 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 1180 1320 0 0 {name=l88 sig_type=std_logic lab=clr}
T {nor, light load} 1290 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1540 0 0 {name=N2p0 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1510 0 1 {name=l89 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1220 1570 0 1 {name=l90 sig_type=std_logic lab=N2_s0}
C {lab_pin.sym} 1220 1540 0 1 {name=l91 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1180 1540 0 0 {name=l92 sig_type=std_logic lab=wc}
T {nor, S1 request} 1290 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=N2p1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l93 sig_type=std_logic lab=N2_s0}
C {lab_pin.sym} 1820 30 0 1 {name=l94 sig_type=std_logic lab=x}
C {lab_pin.sym} 1820 0 0 1 {name=l95 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1780 0 0 0 {name=l96 sig_type=std_logic lab=idleb}
T {nor, S1 request} 1890 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 220 0 0 {name=N2n0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 190 0 1 {name=l97 sig_type=std_logic lab=x}
C {lab_pin.sym} 1820 250 0 1 {name=l98 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 1820 220 0 1 {name=l99 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 1780 220 0 0 {name=l100 sig_type=std_logic lab=wc}
T {nor, S1 request} 1890 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 440 0 0 {name=N2n1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 410 0 1 {name=l101 sig_type=std_logic lab=x}
C {lab_pin.sym} 1820 470 0 1 {name=l102 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 1820 440 0 1 {name=l103 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 1780 440 0 0 {name=l104 sig_type=std_logic lab=idleb}
T {nor, S1 request} 1890 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 660 0 0 {name=I3p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 630 0 1 {name=l105 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1820 690 0 1 {name=l106 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1820 660 0 1 {name=l107 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1780 660 0 0 {name=l108 sig_type=std_logic lab=x}
T {min inverter, light load} 1890 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 880 0 0 {name=I3n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 850 0 1 {name=l109 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1820 910 0 1 {name=l110 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 1820 880 0 1 {name=l111 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 1780 880 0 0 {name=l112 sig_type=std_logic lab=x}
T {min inverter, light load} 1890 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1100 0 0 {name=I4p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1070 0 1 {name=l113 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1820 1130 0 1 {name=l114 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 1820 1100 0 1 {name=l115 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1780 1100 0 0 {name=l116 sig_type=std_logic lab=xb}
T {drives S1 n gate, 2 fF} 1890 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1320 0 0 {name=I4n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1290 0 1 {name=l117 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 1820 1350 0 1 {name=l118 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 1820 1320 0 1 {name=l119 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 1780 1320 0 0 {name=l120 sig_type=std_logic lab=xb}
T {drives S1 n gate, 2 fF} 1890 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1540 0 0 {name=I5p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1510 0 1 {name=l121 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1820 1570 0 1 {name=l122 sig_type=std_logic lab=s1p}
C {lab_pin.sym} 1820 1540 0 1 {name=l123 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1780 1540 0 0 {name=l124 sig_type=std_logic lab=s1n}
T {drives S1 p gate after the n half} 1890 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=I5n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l125 sig_type=std_logic lab=s1p}
C {lab_pin.sym} 2420 30 0 1 {name=l126 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 2420 0 0 1 {name=l127 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 2380 0 0 0 {name=l128 sig_type=std_logic lab=s1n}
T {drives S1 p gate after the n half} 2490 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 220 0 0 {name=I6p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 190 0 1 {name=l129 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2420 250 0 1 {name=l130 sig_type=std_logic lab=d1p}
C {lab_pin.sym} 2420 220 0 1 {name=l131 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2380 220 0 0 {name=l132 sig_type=std_logic lab=s1p}
T {p dummy turns on after both halves are off} 2490 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 440 0 0 {name=I6n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 410 0 1 {name=l133 sig_type=std_logic lab=d1p}
C {lab_pin.sym} 2420 470 0 1 {name=l134 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 2420 440 0 1 {name=l135 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 2380 440 0 0 {name=l136 sig_type=std_logic lab=s1p}
T {p dummy turns on after both halves are off} 2490 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 660 0 0 {name=I7p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 630 0 1 {name=l137 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2420 690 0 1 {name=l138 sig_type=std_logic lab=d1n}
C {lab_pin.sym} 2420 660 0 1 {name=l139 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2380 660 0 0 {name=l140 sig_type=std_logic lab=d1p}
T {n dummy last} 2490 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 880 0 0 {name=I7n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 850 0 1 {name=l141 sig_type=std_logic lab=d1n}
C {lab_pin.sym} 2420 910 0 1 {name=l142 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 2420 880 0 1 {name=l143 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 2380 880 0 0 {name=l144 sig_type=std_logic lab=d1p}
T {n dummy last} 2490 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1100 0 0 {name=N3p0 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1070 0 1 {name=l145 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2420 1130 0 1 {name=l146 sig_type=std_logic lab=N3_s0}
C {lab_pin.sym} 2420 1100 0 1 {name=l147 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2380 1100 0 0 {name=l148 sig_type=std_logic lab=wrb}
T {nor, bus request} 2490 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1320 0 0 {name=N3p1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1290 0 1 {name=l149 sig_type=std_logic lab=N3_s0}
C {lab_pin.sym} 2420 1350 0 1 {name=l150 sig_type=std_logic lab=y0}
C {lab_pin.sym} 2420 1320 0 1 {name=l151 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2380 1320 0 0 {name=l152 sig_type=std_logic lab=idleb}
T {nor, bus request} 2490 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1540 0 0 {name=N3n0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1510 0 1 {name=l153 sig_type=std_logic lab=y0}
C {lab_pin.sym} 2420 1570 0 1 {name=l154 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 2420 1540 0 1 {name=l155 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 2380 1540 0 0 {name=l156 sig_type=std_logic lab=wrb}
T {nor, bus request} 2490 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 0 0 0 {name=N3n1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l157 sig_type=std_logic lab=y0}
C {lab_pin.sym} 3020 30 0 1 {name=l158 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 3020 0 0 1 {name=l159 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 2980 0 0 0 {name=l160 sig_type=std_logic lab=idleb}
T {nor, bus request} 3090 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 220 0 0 {name=ID1p l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 190 0 1 {name=l161 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 3020 250 0 1 {name=l162 sig_type=std_logic lab=y1}
C {lab_pin.sym} 3020 220 0 1 {name=l163 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2980 220 0 0 {name=l164 sig_type=std_logic lab=y0}
T {delay, long l sets S1 to bus switch delay} 3090 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 440 0 0 {name=ID1n l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 410 0 1 {name=l165 sig_type=std_logic lab=y1}
C {lab_pin.sym} 3020 470 0 1 {name=l166 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 3020 440 0 1 {name=l167 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 2980 440 0 0 {name=l168 sig_type=std_logic lab=y0}
T {delay, long l sets S1 to bus switch delay} 3090 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 660 0 0 {name=ID2p l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 630 0 1 {name=l169 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 3020 690 0 1 {name=l170 sig_type=std_logic lab=y2}
C {lab_pin.sym} 3020 660 0 1 {name=l171 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2980 660 0 0 {name=l172 sig_type=std_logic lab=y1}
T {delay, long l sets S1 to bus switch delay} 3090 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 880 0 0 {name=ID2n l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 850 0 1 {name=l173 sig_type=std_logic lab=y2}
C {lab_pin.sym} 3020 910 0 1 {name=l174 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 3020 880 0 1 {name=l175 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 2980 880 0 0 {name=l176 sig_type=std_logic lab=y1}
T {delay, long l sets S1 to bus switch delay} 3090 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1100 0 0 {name=ID3p l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1070 0 1 {name=l177 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 3020 1130 0 1 {name=l178 sig_type=std_logic lab=y3}
C {lab_pin.sym} 3020 1100 0 1 {name=l179 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2980 1100 0 0 {name=l180 sig_type=std_logic lab=y2}
T {delay, long l sets S1 to bus switch delay} 3090 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1320 0 0 {name=ID3n l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1290 0 1 {name=l181 sig_type=std_logic lab=y3}
C {lab_pin.sym} 3020 1350 0 1 {name=l182 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 3020 1320 0 1 {name=l183 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 2980 1320 0 0 {name=l184 sig_type=std_logic lab=y2}
T {delay, long l sets S1 to bus switch delay} 3090 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1540 0 0 {name=ID4p l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1510 0 1 {name=l185 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 3020 1570 0 1 {name=l186 sig_type=std_logic lab=y4}
C {lab_pin.sym} 3020 1540 0 1 {name=l187 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2980 1540 0 0 {name=l188 sig_type=std_logic lab=y3}
T {delay, long l sets S1 to bus switch delay} 3090 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 0 0 0 {name=ID4n l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 1 {name=l189 sig_type=std_logic lab=y4}
C {lab_pin.sym} 3620 30 0 1 {name=l190 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 3620 0 0 1 {name=l191 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 3580 0 0 0 {name=l192 sig_type=std_logic lab=y3}
T {delay, long l sets S1 to bus switch delay} 3690 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 220 0 0 {name=I8p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 190 0 1 {name=l193 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 3620 250 0 1 {name=l194 sig_type=std_logic lab=bp}
C {lab_pin.sym} 3620 220 0 1 {name=l195 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 3580 220 0 0 {name=l196 sig_type=std_logic lab=y4}
T {bus p gate, opens before the n half} 3690 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 440 0 0 {name=I8n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 410 0 1 {name=l197 sig_type=std_logic lab=bp}
C {lab_pin.sym} 3620 470 0 1 {name=l198 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 3620 440 0 1 {name=l199 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 3580 440 0 0 {name=l200 sig_type=std_logic lab=y4}
T {bus p gate, opens before the n half} 3690 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 660 0 0 {name=I9p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 630 0 1 {name=l201 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 3620 690 0 1 {name=l202 sig_type=std_logic lab=bn}
C {lab_pin.sym} 3620 660 0 1 {name=l203 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 3580 660 0 0 {name=l204 sig_type=std_logic lab=bp}
T {bus n gate} 3690 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 880 0 0 {name=I9n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 850 0 1 {name=l205 sig_type=std_logic lab=bn}
C {lab_pin.sym} 3620 910 0 1 {name=l206 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 3620 880 0 1 {name=l207 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 3580 880 0 0 {name=l208 sig_type=std_logic lab=bp}
T {bus n gate} 3690 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1100 0 0 {name=N4p0 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 1070 0 1 {name=l209 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 3620 1130 0 1 {name=l210 sig_type=std_logic lab=N4_s0}
C {lab_pin.sym} 3620 1100 0 1 {name=l211 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 3580 1100 0 0 {name=l212 sig_type=std_logic lab=x}
T {nor, ready only after the last device of each switch is off} 3690 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1320 0 0 {name=N4p1 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 1290 0 1 {name=l213 sig_type=std_logic lab=N4_s0}
C {lab_pin.sym} 3620 1350 0 1 {name=l214 sig_type=std_logic lab=N4_s1}
C {lab_pin.sym} 3620 1320 0 1 {name=l215 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 3580 1320 0 0 {name=l216 sig_type=std_logic lab=d1p}
T {nor, ready only after the last device of each switch is off} 3690 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1540 0 0 {name=N4p2 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 1510 0 1 {name=l217 sig_type=std_logic lab=N4_s1}
C {lab_pin.sym} 3620 1570 0 1 {name=l218 sig_type=std_logic lab=rdy}
C {lab_pin.sym} 3620 1540 0 1 {name=l219 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 3580 1540 0 0 {name=l220 sig_type=std_logic lab=bn}
T {nor, ready only after the last device of each switch is off} 3690 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 0 0 0 {name=N4n0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -30 0 1 {name=l221 sig_type=std_logic lab=rdy}
C {lab_pin.sym} 4220 30 0 1 {name=l222 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 4220 0 0 1 {name=l223 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 4180 0 0 0 {name=l224 sig_type=std_logic lab=x}
T {nor, ready only after the last device of each switch is off} 4290 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 220 0 0 {name=N4n1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 190 0 1 {name=l225 sig_type=std_logic lab=rdy}
C {lab_pin.sym} 4220 250 0 1 {name=l226 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 4220 220 0 1 {name=l227 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 4180 220 0 0 {name=l228 sig_type=std_logic lab=d1p}
T {nor, ready only after the last device of each switch is off} 4290 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 440 0 0 {name=N4n2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 410 0 1 {name=l229 sig_type=std_logic lab=rdy}
C {lab_pin.sym} 4220 470 0 1 {name=l230 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 4220 440 0 1 {name=l231 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 4180 440 0 0 {name=l232 sig_type=std_logic lab=bn}
T {nor, ready only after the last device of each switch is off} 4290 400 0 0 0.2 0.2 {}
