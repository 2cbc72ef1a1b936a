v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p0 lab=vddd}
C {iopin.sym} -400 -570 0 0 {name=p1 lab=vssd}
C {iopin.sym} -400 -540 0 0 {name=p2 lab=q}
C {iopin.sym} -400 -510 0 0 {name=p3 lab=sump}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=sumn}
C {ipin.sym} -400 -450 0 0 {name=p5 lab=p}
C {ipin.sym} -400 -420 0 0 {name=p6 lab=n}
C {ipin.sym} -400 -390 0 0 {name=p7 lab=rdy}
C {opin.sym} -400 -360 0 0 {name=p8 lab=idle}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MPN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=sump}
C {lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=vssd}
C {lab_pin.sym} -20 0 0 0 {name=l4 sig_type=std_logic lab=gpn}
T {steer n half, drop 12 mV at 10 uA, same as the other side} 90 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MPP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l5 sig_type=std_logic lab=sump}
C {lab_pin.sym} 20 250 0 1 {name=l6 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 220 0 1 {name=l7 sig_type=std_logic lab=vddd}
C {lab_pin.sym} -20 220 0 0 {name=l8 sig_type=std_logic lab=gpp}
T {steer p half, same as the other side} 90 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MNN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l9 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 470 0 1 {name=l10 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 20 440 0 1 {name=l11 sig_type=std_logic lab=vssd}
C {lab_pin.sym} -20 440 0 0 {name=l12 sig_type=std_logic lab=gnn}
T {steer n half, drop 12 mV at 10 uA, same as the other side} 90 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=MNP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l13 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 20 690 0 1 {name=l14 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 660 0 1 {name=l15 sig_type=std_logic lab=vddd}
C {lab_pin.sym} -20 660 0 0 {name=l16 sig_type=std_logic lab=gnp}
T {steer p half, same as the other side} 90 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=I1p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l17 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 20 910 0 1 {name=l18 sig_type=std_logic lab=rdyb}
C {lab_pin.sym} 20 880 0 1 {name=l19 sig_type=std_logic lab=vddd}
C {lab_pin.sym} -20 880 0 0 {name=l20 sig_type=std_logic lab=rdy}
T {min inverter, light load} 90 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=I1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l21 sig_type=std_logic lab=rdyb}
C {lab_pin.sym} 20 1130 0 1 {name=l22 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 20 1100 0 1 {name=l23 sig_type=std_logic lab=vssd}
C {lab_pin.sym} -20 1100 0 0 {name=l24 sig_type=std_logic lab=rdy}
T {min inverter, light load} 90 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1320 0 0 {name=I2p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l25 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 20 1350 0 1 {name=l26 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 1320 0 1 {name=l27 sig_type=std_logic lab=vddd}
C {lab_pin.sym} -20 1320 0 0 {name=l28 sig_type=std_logic lab=p}
T {min inverter, light load} 90 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1540 0 0 {name=I2n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1510 0 1 {name=l29 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 1570 0 1 {name=l30 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 20 1540 0 1 {name=l31 sig_type=std_logic lab=vssd}
C {lab_pin.sym} -20 1540 0 0 {name=l32 sig_type=std_logic lab=p}
T {min inverter, light load} 90 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=I3p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l33 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 620 30 0 1 {name=l34 sig_type=std_logic lab=nb}
C {lab_pin.sym} 620 0 0 1 {name=l35 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 580 0 0 0 {name=l36 sig_type=std_logic lab=n}
T {min inverter, light load} 690 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 220 0 0 {name=I3n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 190 0 1 {name=l37 sig_type=std_logic lab=nb}
C {lab_pin.sym} 620 250 0 1 {name=l38 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 620 220 0 1 {name=l39 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 580 220 0 0 {name=l40 sig_type=std_logic lab=n}
T {min inverter, light load} 690 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 440 0 0 {name=N1p0 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 410 0 1 {name=l41 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 620 470 0 1 {name=l42 sig_type=std_logic lab=N1_s0}
C {lab_pin.sym} 620 440 0 1 {name=l43 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 580 440 0 0 {name=l44 sig_type=std_logic lab=pb}
T {nor, waits for the other side n half} 690 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 660 0 0 {name=N1p1 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 630 0 1 {name=l45 sig_type=std_logic lab=N1_s0}
C {lab_pin.sym} 620 690 0 1 {name=l46 sig_type=std_logic lab=N1_s1}
C {lab_pin.sym} 620 660 0 1 {name=l47 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 580 660 0 0 {name=l48 sig_type=std_logic lab=rdyb}
T {nor, waits for the other side n half} 690 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 880 0 0 {name=N1p2 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 850 0 1 {name=l49 sig_type=std_logic lab=N1_s1}
C {lab_pin.sym} 620 910 0 1 {name=l50 sig_type=std_logic lab=ap}
C {lab_pin.sym} 620 880 0 1 {name=l51 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 580 880 0 0 {name=l52 sig_type=std_logic lab=gnn}
T {nor, waits for the other side n half} 690 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1100 0 0 {name=N1n0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1070 0 1 {name=l53 sig_type=std_logic lab=ap}
C {lab_pin.sym} 620 1130 0 1 {name=l54 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 620 1100 0 1 {name=l55 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 580 1100 0 0 {name=l56 sig_type=std_logic lab=pb}
T {nor, waits for the other side n half} 690 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1320 0 0 {name=N1n1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1290 0 1 {name=l57 sig_type=std_logic lab=ap}
C {lab_pin.sym} 620 1350 0 1 {name=l58 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 620 1320 0 1 {name=l59 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 580 1320 0 0 {name=l60 sig_type=std_logic lab=rdyb}
T {nor, waits for the other side n half} 690 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1540 0 0 {name=N1n2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1510 0 1 {name=l61 sig_type=std_logic lab=ap}
C {lab_pin.sym} 620 1570 0 1 {name=l62 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 620 1540 0 1 {name=l63 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 580 1540 0 0 {name=l64 sig_type=std_logic lab=gnn}
T {nor, waits for the other side n half} 690 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=N2p0 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l65 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1220 30 0 1 {name=l66 sig_type=std_logic lab=N2_s0}
C {lab_pin.sym} 1220 0 0 1 {name=l67 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1180 0 0 0 {name=l68 sig_type=std_logic lab=nb}
T {nor, waits for the other side n half} 1290 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 220 0 0 {name=N2p1 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 190 0 1 {name=l69 sig_type=std_logic lab=N2_s0}
C {lab_pin.sym} 1220 250 0 1 {name=l70 sig_type=std_logic lab=N2_s1}
C {lab_pin.sym} 1220 220 0 1 {name=l71 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1180 220 0 0 {name=l72 sig_type=std_logic lab=rdyb}
T {nor, waits for the other side n half} 1290 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 440 0 0 {name=N2p2 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 410 0 1 {name=l73 sig_type=std_logic lab=N2_s1}
C {lab_pin.sym} 1220 470 0 1 {name=l74 sig_type=std_logic lab=an}
C {lab_pin.sym} 1220 440 0 1 {name=l75 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1180 440 0 0 {name=l76 sig_type=std_logic lab=gpn}
T {nor, waits for the other side n half} 1290 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 660 0 0 {name=N2n0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l77 sig_type=std_logic lab=an}
C {lab_pin.sym} 1220 690 0 1 {name=l78 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 1220 660 0 1 {name=l79 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 1180 660 0 0 {name=l80 sig_type=std_logic lab=nb}
T {nor, waits for the other side n half} 1290 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 880 0 0 {name=N2n1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 850 0 1 {name=l81 sig_type=std_logic lab=an}
C {lab_pin.sym} 1220 910 0 1 {name=l82 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 1220 880 0 1 {name=l83 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 1180 880 0 0 {name=l84 sig_type=std_logic lab=rdyb}
T {nor, waits for the other side n half} 1290 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1100 0 0 {name=N2n2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 1 {name=l85 sig_type=std_logic lab=an}
C {lab_pin.sym} 1220 1130 0 1 {name=l86 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 1220 1100 0 1 {name=l87 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 1180 1100 0 0 {name=l88 sig_type=std_logic lab=gpn}
T {nor, waits for the other side n half} 1290 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1320 0 0 {name=I4p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1290 0 1 {name=l89 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1220 1350 0 1 {name=l90 sig_type=std_logic lab=gpp}
C {lab_pin.sym} 1220 1320 0 1 {name=l91 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1180 1320 0 0 {name=l92 sig_type=std_logic lab=ap}
T {p side p gate, 2 fF} 1290 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1540 0 0 {name=I4n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1510 0 1 {name=l93 sig_type=std_logic lab=gpp}
C {lab_pin.sym} 1220 1570 0 1 {name=l94 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 1220 1540 0 1 {name=l95 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 1180 1540 0 0 {name=l96 sig_type=std_logic lab=ap}
T {p side p gate, 2 fF} 1290 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=I5p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l97 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1820 30 0 1 {name=l98 sig_type=std_logic lab=gpn}
C {lab_pin.sym} 1820 0 0 1 {name=l99 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1780 0 0 0 {name=l100 sig_type=std_logic lab=gpp}
T {p side n gate, last to open} 1890 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 220 0 0 {name=I5n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 190 0 1 {name=l101 sig_type=std_logic lab=gpn}
C {lab_pin.sym} 1820 250 0 1 {name=l102 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 1820 220 0 1 {name=l103 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 1780 220 0 0 {name=l104 sig_type=std_logic lab=gpp}
T {p side n gate, last to open} 1890 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 440 0 0 {name=I6p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 410 0 1 {name=l105 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1820 470 0 1 {name=l106 sig_type=std_logic lab=gnp}
C {lab_pin.sym} 1820 440 0 1 {name=l107 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1780 440 0 0 {name=l108 sig_type=std_logic lab=an}
T {n side p gate, equal driver} 1890 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 660 0 0 {name=I6n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 630 0 1 {name=l109 sig_type=std_logic lab=gnp}
C {lab_pin.sym} 1820 690 0 1 {name=l110 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 1820 660 0 1 {name=l111 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 1780 660 0 0 {name=l112 sig_type=std_logic lab=an}
T {n side p gate, equal driver} 1890 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 880 0 0 {name=I7p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 850 0 1 {name=l113 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1820 910 0 1 {name=l114 sig_type=std_logic lab=gnn}
C {lab_pin.sym} 1820 880 0 1 {name=l115 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1780 880 0 0 {name=l116 sig_type=std_logic lab=gnp}
T {n side n gate, equal driver} 1890 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1100 0 0 {name=I7n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1070 0 1 {name=l117 sig_type=std_logic lab=gnn}
C {lab_pin.sym} 1820 1130 0 1 {name=l118 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 1820 1100 0 1 {name=l119 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 1780 1100 0 0 {name=l120 sig_type=std_logic lab=gnp}
T {n side n gate, equal driver} 1890 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1320 0 0 {name=N3p0 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1290 0 1 {name=l121 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1820 1350 0 1 {name=l122 sig_type=std_logic lab=N3_s0}
C {lab_pin.sym} 1820 1320 0 1 {name=l123 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1780 1320 0 0 {name=l124 sig_type=std_logic lab=ap}
T {nor, p side open} 1890 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1540 0 0 {name=N3p1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1510 0 1 {name=l125 sig_type=std_logic lab=N3_s0}
C {lab_pin.sym} 1820 1570 0 1 {name=l126 sig_type=std_logic lab=ip}
C {lab_pin.sym} 1820 1540 0 1 {name=l127 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1780 1540 0 0 {name=l128 sig_type=std_logic lab=gpn}
T {nor, p side open} 1890 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=N3n0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l129 sig_type=std_logic lab=ip}
C {lab_pin.sym} 2420 30 0 1 {name=l130 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 2420 0 0 1 {name=l131 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 2380 0 0 0 {name=l132 sig_type=std_logic lab=ap}
T {nor, p side open} 2490 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 220 0 0 {name=N3n1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 190 0 1 {name=l133 sig_type=std_logic lab=ip}
C {lab_pin.sym} 2420 250 0 1 {name=l134 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 2420 220 0 1 {name=l135 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 2380 220 0 0 {name=l136 sig_type=std_logic lab=gpn}
T {nor, p side open} 2490 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 440 0 0 {name=N4p0 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 410 0 1 {name=l137 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2420 470 0 1 {name=l138 sig_type=std_logic lab=N4_s0}
C {lab_pin.sym} 2420 440 0 1 {name=l139 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2380 440 0 0 {name=l140 sig_type=std_logic lab=an}
T {nor, n side open} 2490 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 660 0 0 {name=N4p1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 630 0 1 {name=l141 sig_type=std_logic lab=N4_s0}
C {lab_pin.sym} 2420 690 0 1 {name=l142 sig_type=std_logic lab=in}
C {lab_pin.sym} 2420 660 0 1 {name=l143 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2380 660 0 0 {name=l144 sig_type=std_logic lab=gnn}
T {nor, n side open} 2490 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 880 0 0 {name=N4n0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 850 0 1 {name=l145 sig_type=std_logic lab=in}
C {lab_pin.sym} 2420 910 0 1 {name=l146 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 2420 880 0 1 {name=l147 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 2380 880 0 0 {name=l148 sig_type=std_logic lab=an}
T {nor, n side open} 2490 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1100 0 0 {name=N4n1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1070 0 1 {name=l149 sig_type=std_logic lab=in}
C {lab_pin.sym} 2420 1130 0 1 {name=l150 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 2420 1100 0 1 {name=l151 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 2380 1100 0 0 {name=l152 sig_type=std_logic lab=gnn}
T {nor, n side open} 2490 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1320 0 0 {name=A1p0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1290 0 1 {name=l153 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2420 1350 0 1 {name=l154 sig_type=std_logic lab=idleb}
C {lab_pin.sym} 2420 1320 0 1 {name=l155 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2380 1320 0 0 {name=l156 sig_type=std_logic lab=ip}
T {nand, light load} 2490 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1540 0 0 {name=A1p1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1510 0 1 {name=l157 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2420 1570 0 1 {name=l158 sig_type=std_logic lab=idleb}
C {lab_pin.sym} 2420 1540 0 1 {name=l159 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2380 1540 0 0 {name=l160 sig_type=std_logic lab=in}
T {nand, light load} 2490 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 0 0 0 {name=A1n0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l161 sig_type=std_logic lab=idleb}
C {lab_pin.sym} 3020 30 0 1 {name=l162 sig_type=std_logic lab=A1_s}
C {lab_pin.sym} 3020 0 0 1 {name=l163 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 2980 0 0 0 {name=l164 sig_type=std_logic lab=ip}
T {nand, light load} 3090 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 220 0 0 {name=A1n1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 190 0 1 {name=l165 sig_type=std_logic lab=A1_s}
C {lab_pin.sym} 3020 250 0 1 {name=l166 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 3020 220 0 1 {name=l167 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 2980 220 0 0 {name=l168 sig_type=std_logic lab=in}
T {nand, light load} 3090 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 440 0 0 {name=I8p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 410 0 1 {name=l169 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 3020 470 0 1 {name=l170 sig_type=std_logic lab=idle}
C {lab_pin.sym} 3020 440 0 1 {name=l171 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2980 440 0 0 {name=l172 sig_type=std_logic lab=idleb}
T {min inverter, light load} 3090 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 660 0 0 {name=I8n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 630 0 1 {name=l173 sig_type=std_logic lab=idle}
C {lab_pin.sym} 3020 690 0 1 {name=l174 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 3020 660 0 1 {name=l175 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 2980 660 0 0 {name=l176 sig_type=std_logic lab=idleb}
T {min inverter, light load} 3090 620 0 0 0.2 0.2 {}
