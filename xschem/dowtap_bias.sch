v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p0 lab=vdda}
C {iopin.sym} -400 -570 0 0 {name=p1 lab=vssa}
C {ipin.sym} -400 -540 0 0 {name=p2 lab=rng}
C {opin.sym} -400 -510 0 0 {name=p3 lab=vbp}
C {opin.sym} -400 -480 0 0 {name=p4 lab=ibconv}
C {opin.sym} -400 -450 0 0 {name=p5 lab=ibmid}
C {opin.sym} -400 -420 0 0 {name=p6 lab=ibamp}
C {opin.sym} -400 -390 0 0 {name=p7 lab=ibcmi}
C {opin.sym} -400 -360 0 0 {name=p8 lab=ibcas}
C {opin.sym} -400 -330 0 0 {name=p9 lab=vsum}
C {opin.sym} -400 -300 0 0 {name=p10 lab=bra}
C {ipin.sym} -400 -270 0 0 {name=p11 lab=brb}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=2u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=va}
C {lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 0 0 0 {name=l4 sig_type=std_logic lab=brb}
T {10 uA branch, long for low gds} 90 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP2 l=2u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l5 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 620 30 0 1 {name=l6 sig_type=std_logic lab=vb}
C {lab_pin.sym} 620 0 0 1 {name=l7 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 580 0 0 0 {name=l8 sig_type=std_logic lab=brb}
T {matched to MP1} 690 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MD1 l=1u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l9 sig_type=std_logic lab=va}
C {lab_pin.sym} 1220 30 0 1 {name=l10 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1220 0 0 1 {name=l11 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1180 0 0 0 {name=l12 sig_type=std_logic lab=va}
T {weak inversion unit diode} 1290 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MD2 l=1u w=4u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l13 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1820 30 0 1 {name=l14 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1820 0 0 1 {name=l15 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1780 0 0 0 {name=l16 sig_type=std_logic lab=vc}
T {eight times MD1 for the ptat step} 1890 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 0 0 0 {name=R1 w=0.5u l=30.3u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -30 0 1 {name=l17 sig_type=std_logic lab=vb}
C {lab_pin.sym} 2400 30 0 1 {name=l18 sig_type=std_logic lab=vc}
T {sets the ptat half, nVt ln8 over R1} 2490 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 0 0 0 {name=R2A w=0.5u l=76u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 -30 0 1 {name=l19 sig_type=std_logic lab=va}
C {lab_pin.sym} 3000 30 0 1 {name=l20 sig_type=std_logic lab=vssa}
T {sets the ctat half, Vgs over R2} 3090 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 220 0 0 {name=R2B w=0.5u l=76u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 190 0 1 {name=l21 sig_type=std_logic lab=vb}
C {lab_pin.sym} 0 250 0 1 {name=l22 sig_type=std_logic lab=vssa}
T {matched to R2A} 90 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 220 0 0 {name=CP model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 600 190 0 1 {name=l23 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 600 250 0 1 {name=l24 sig_type=std_logic lab=brb}
T {dominant pole of the loop, holds brb to vdda} 690 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 220 0 0 {name=MAA l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 190 0 1 {name=l25 sig_type=std_logic lab=bra}
C {lab_pin.sym} 1220 250 0 1 {name=l26 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1220 220 0 1 {name=l27 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1180 220 0 0 {name=l28 sig_type=std_logic lab=va}
T {quarter of MD1, tracks its density} 1290 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 220 0 0 {name=MAB l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 190 0 1 {name=l29 sig_type=std_logic lab=nm}
C {lab_pin.sym} 1820 250 0 1 {name=l30 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1820 220 0 1 {name=l31 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1780 220 0 0 {name=l32 sig_type=std_logic lab=vb}
T {matched to MAA} 1890 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 220 0 0 {name=MLA l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 190 0 1 {name=l33 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2420 250 0 1 {name=l34 sig_type=std_logic lab=bra}
C {lab_pin.sym} 2420 220 0 1 {name=l35 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2380 220 0 0 {name=l36 sig_type=std_logic lab=nm}
T {mirror load, long for gain} 2490 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 220 0 0 {name=MLB l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 190 0 1 {name=l37 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3020 250 0 1 {name=l38 sig_type=std_logic lab=nm}
C {lab_pin.sym} 3020 220 0 1 {name=l39 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2980 220 0 0 {name=l40 sig_type=std_logic lab=nm}
T {matched to MLA} 3090 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MS2 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l41 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 470 0 1 {name=l42 sig_type=std_logic lab=su}
C {lab_pin.sym} 20 440 0 1 {name=l43 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 440 0 0 {name=l44 sig_type=std_logic lab=vssa}
T {weak pull-up, tens of nA} 90 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 440 0 0 {name=MS3 l=0.5u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 410 0 1 {name=l45 sig_type=std_logic lab=su}
C {lab_pin.sym} 620 470 0 1 {name=l46 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 620 440 0 1 {name=l47 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 580 440 0 0 {name=l48 sig_type=std_logic lab=va}
T {pulls su low once va is up} 690 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 440 0 0 {name=MS1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 410 0 1 {name=l49 sig_type=std_logic lab=brb}
C {lab_pin.sym} 1220 470 0 1 {name=l50 sig_type=std_logic lab=va}
C {lab_pin.sym} 1220 440 0 1 {name=l51 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1180 440 0 0 {name=l52 sig_type=std_logic lab=su}
T {kick, off once va is up} 1290 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 440 0 0 {name=MP3 l=2u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 410 0 1 {name=l53 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1820 470 0 1 {name=l54 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1820 440 0 1 {name=l55 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1780 440 0 0 {name=l56 sig_type=std_logic lab=brb}
T {copy of the branch current, 10 uA} 1890 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 440 0 0 {name=MND l=4u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 410 0 1 {name=l57 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2420 470 0 1 {name=l58 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2420 440 0 1 {name=l59 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2380 440 0 0 {name=l60 sig_type=std_logic lab=vbn}
T {four sink units at 2.5 uA each} 2490 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 440 0 0 {name=CBN model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 410 0 1 {name=l61 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3000 470 0 1 {name=l62 sig_type=std_logic lab=vssa}
T {holds vbn to vssa} 3090 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=MP4 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l63 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 690 0 1 {name=l64 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 20 660 0 1 {name=l65 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 660 0 0 {name=l66 sig_type=std_logic lab=brb}
T {5 uA for the cascode bias} 90 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 660 0 0 {name=MBC l=4.1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 630 0 1 {name=l67 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 620 690 0 1 {name=l68 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 620 660 0 1 {name=l69 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 580 660 0 0 {name=l70 sig_type=std_logic lab=vbnc}
T {long diode, sets the sink drain near 0.2 V} 690 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 660 0 0 {name=CBC model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 630 0 1 {name=l71 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1200 690 0 1 {name=l72 sig_type=std_logic lab=vssa}
T {holds vbnc to vssa} 1290 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 660 0 0 {name=MP5 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 630 0 1 {name=l73 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1820 690 0 1 {name=l74 sig_type=std_logic lab=vsum}
C {lab_pin.sym} 1820 660 0 1 {name=l75 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1780 660 0 0 {name=l76 sig_type=std_logic lab=brb}
T {5 uA, undivided} 1890 620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 660 0 0 {name=RV w=0.5u l=173u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 630 0 1 {name=l77 sig_type=std_logic lab=vsum}
C {lab_pin.sym} 2400 690 0 1 {name=l78 sig_type=std_logic lab=vssa}
T {5 uA times RV near 0.45 V, tracks R1 and R2} 2490 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 660 0 0 {name=CV model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 630 0 1 {name=l79 sig_type=std_logic lab=vsum}
C {lab_pin.sym} 3000 690 0 1 {name=l80 sig_type=std_logic lab=vssa}
T {holds vsum to vssa} 3090 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=MINV1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l81 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 910 0 1 {name=l82 sig_type=std_logic lab=rngb}
C {lab_pin.sym} 20 880 0 1 {name=l83 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 880 0 0 {name=l84 sig_type=std_logic lab=rng}
T {range inverter} 90 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 880 0 0 {name=MINV2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 850 0 1 {name=l85 sig_type=std_logic lab=rngb}
C {lab_pin.sym} 620 910 0 1 {name=l86 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 620 880 0 1 {name=l87 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 580 880 0 0 {name=l88 sig_type=std_logic lab=rng}
T {range inverter} 690 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 880 0 0 {name=MSWN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 850 0 1 {name=l89 sig_type=std_logic lab=vbs}
C {lab_pin.sym} 1220 910 0 1 {name=l90 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 880 0 1 {name=l91 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1180 880 0 0 {name=l92 sig_type=std_logic lab=rngb}
T {passes vbn in the fast range} 1290 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 880 0 0 {name=MSWP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 850 0 1 {name=l93 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1820 910 0 1 {name=l94 sig_type=std_logic lab=vbs}
C {lab_pin.sym} 1820 880 0 1 {name=l95 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1780 880 0 0 {name=l96 sig_type=std_logic lab=rng}
T {passes vbn in the fast range} 1890 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 880 0 0 {name=MSWD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 850 0 1 {name=l97 sig_type=std_logic lab=vbs}
C {lab_pin.sym} 2420 910 0 1 {name=l98 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2420 880 0 1 {name=l99 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2380 880 0 0 {name=l100 sig_type=std_logic lab=rng}
T {turns the switched units off} 2490 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 880 0 0 {name=CBS model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 850 0 1 {name=l101 sig_type=std_logic lab=vbs}
C {lab_pin.sym} 3000 910 0 1 {name=l102 sig_type=std_logic lab=vssa}
T {holds vbs to vssa} 3090 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MIBCONVFC l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l103 sig_type=std_logic lab=ibconv}
C {lab_pin.sym} 20 1130 0 1 {name=l104 sig_type=std_logic lab=nibconv}
C {lab_pin.sym} 20 1100 0 1 {name=l105 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -20 1100 0 0 {name=l106 sig_type=std_logic lab=vbnc}
T {cascode, same as the diode's} 90 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1100 0 0 {name=MIBCONVF l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1070 0 1 {name=l107 sig_type=std_logic lab=nibconv}
C {lab_pin.sym} 620 1130 0 1 {name=l108 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 620 1100 0 1 {name=l109 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 580 1100 0 0 {name=l110 sig_type=std_logic lab=vbn}
T {fixed unit, 2.5 uA} 690 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1100 0 0 {name=MQIBCONVC l=0.5u w=4u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 1 {name=l111 sig_type=std_logic lab=ibconv}
C {lab_pin.sym} 1220 1130 0 1 {name=l112 sig_type=std_logic lab=sibconv}
C {lab_pin.sym} 1220 1100 0 1 {name=l113 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1180 1100 0 0 {name=l114 sig_type=std_logic lab=vbnc}
T {cascode, same as the diode's} 1290 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1100 0 0 {name=MQIBCONV l=4u w=2u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1070 0 1 {name=l115 sig_type=std_logic lab=sibconv}
C {lab_pin.sym} 1820 1130 0 1 {name=l116 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1820 1100 0 1 {name=l117 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1780 1100 0 0 {name=l118 sig_type=std_logic lab=vbs}
T {switched units, 7.5 uA fast} 1890 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1100 0 0 {name=MIBMIDFC l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1070 0 1 {name=l119 sig_type=std_logic lab=ibmid}
C {lab_pin.sym} 2420 1130 0 1 {name=l120 sig_type=std_logic lab=nibmid}
C {lab_pin.sym} 2420 1100 0 1 {name=l121 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2380 1100 0 0 {name=l122 sig_type=std_logic lab=vbnc}
T {cascode, same as the diode's} 2490 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1100 0 0 {name=MIBMIDF l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1070 0 1 {name=l123 sig_type=std_logic lab=nibmid}
C {lab_pin.sym} 3020 1130 0 1 {name=l124 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 3020 1100 0 1 {name=l125 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2980 1100 0 0 {name=l126 sig_type=std_logic lab=vbn}
T {fixed unit, 2.5 uA} 3090 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1320 0 0 {name=MQIBMIDC l=0.5u w=4u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l127 sig_type=std_logic lab=ibmid}
C {lab_pin.sym} 20 1350 0 1 {name=l128 sig_type=std_logic lab=sibmid}
C {lab_pin.sym} 20 1320 0 1 {name=l129 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -20 1320 0 0 {name=l130 sig_type=std_logic lab=vbnc}
T {cascode, same as the diode's} 90 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1320 0 0 {name=MQIBMID l=4u w=2u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1290 0 1 {name=l131 sig_type=std_logic lab=sibmid}
C {lab_pin.sym} 620 1350 0 1 {name=l132 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 620 1320 0 1 {name=l133 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 580 1320 0 0 {name=l134 sig_type=std_logic lab=vbs}
T {switched units, 7.5 uA fast} 690 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1320 0 0 {name=MIBAMPFC l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1290 0 1 {name=l135 sig_type=std_logic lab=ibamp}
C {lab_pin.sym} 1220 1350 0 1 {name=l136 sig_type=std_logic lab=nibamp}
C {lab_pin.sym} 1220 1320 0 1 {name=l137 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1180 1320 0 0 {name=l138 sig_type=std_logic lab=vbnc}
T {cascode, same as the diode's} 1290 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1320 0 0 {name=MIBAMPF l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1290 0 1 {name=l139 sig_type=std_logic lab=nibamp}
C {lab_pin.sym} 1820 1350 0 1 {name=l140 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1820 1320 0 1 {name=l141 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1780 1320 0 0 {name=l142 sig_type=std_logic lab=vbn}
T {fixed unit, 2.5 uA} 1890 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1320 0 0 {name=MQIBAMPC l=0.5u w=4u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1290 0 1 {name=l143 sig_type=std_logic lab=ibamp}
C {lab_pin.sym} 2420 1350 0 1 {name=l144 sig_type=std_logic lab=sibamp}
C {lab_pin.sym} 2420 1320 0 1 {name=l145 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2380 1320 0 0 {name=l146 sig_type=std_logic lab=vbnc}
T {cascode, same as the diode's} 2490 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1320 0 0 {name=MQIBAMP l=4u w=2u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1290 0 1 {name=l147 sig_type=std_logic lab=sibamp}
C {lab_pin.sym} 3020 1350 0 1 {name=l148 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 3020 1320 0 1 {name=l149 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2980 1320 0 0 {name=l150 sig_type=std_logic lab=vbs}
T {switched units, 7.5 uA fast} 3090 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1540 0 0 {name=MIBCMIFC l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1510 0 1 {name=l151 sig_type=std_logic lab=ibcmi}
C {lab_pin.sym} 20 1570 0 1 {name=l152 sig_type=std_logic lab=nibcmi}
C {lab_pin.sym} 20 1540 0 1 {name=l153 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -20 1540 0 0 {name=l154 sig_type=std_logic lab=vbnc}
T {cascode, same as the diode's} 90 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1540 0 0 {name=MIBCMIF l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1510 0 1 {name=l155 sig_type=std_logic lab=nibcmi}
C {lab_pin.sym} 620 1570 0 1 {name=l156 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 620 1540 0 1 {name=l157 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 580 1540 0 0 {name=l158 sig_type=std_logic lab=vbn}
T {fixed unit, 2.5 uA} 690 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1540 0 0 {name=MQIBCMIC l=0.5u w=4u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1510 0 1 {name=l159 sig_type=std_logic lab=ibcmi}
C {lab_pin.sym} 1220 1570 0 1 {name=l160 sig_type=std_logic lab=sibcmi}
C {lab_pin.sym} 1220 1540 0 1 {name=l161 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1180 1540 0 0 {name=l162 sig_type=std_logic lab=vbnc}
T {cascode, same as the diode's} 1290 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1540 0 0 {name=MQIBCMI l=4u w=2u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1510 0 1 {name=l163 sig_type=std_logic lab=sibcmi}
C {lab_pin.sym} 1820 1570 0 1 {name=l164 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1820 1540 0 1 {name=l165 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1780 1540 0 0 {name=l166 sig_type=std_logic lab=vbs}
T {switched units, 7.5 uA fast} 1890 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1540 0 0 {name=MIBWAMPFC l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1510 0 1 {name=l167 sig_type=std_logic lab=ibcas}
C {lab_pin.sym} 2420 1570 0 1 {name=l168 sig_type=std_logic lab=nibcas}
C {lab_pin.sym} 2420 1540 0 1 {name=l169 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2380 1540 0 0 {name=l170 sig_type=std_logic lab=vbnc}
T {cascode, same as the diode's} 2490 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1540 0 0 {name=MIBWAMPF l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1510 0 1 {name=l171 sig_type=std_logic lab=nibcas}
C {lab_pin.sym} 3020 1570 0 1 {name=l172 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 3020 1540 0 1 {name=l173 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2980 1540 0 0 {name=l174 sig_type=std_logic lab=vbn}
T {fixed unit, 2.5 uA} 3090 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1760 0 0 {name=MQIBWAMPC l=0.5u w=4u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l175 sig_type=std_logic lab=ibcas}
C {lab_pin.sym} 20 1790 0 1 {name=l176 sig_type=std_logic lab=sibcas}
C {lab_pin.sym} 20 1760 0 1 {name=l177 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -20 1760 0 0 {name=l178 sig_type=std_logic lab=vbnc}
T {cascode, same as the diode's} 90 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1760 0 0 {name=MQIBWAMP l=4u w=2u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1730 0 1 {name=l179 sig_type=std_logic lab=sibcas}
C {lab_pin.sym} 620 1790 0 1 {name=l180 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 620 1760 0 1 {name=l181 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 580 1760 0 0 {name=l182 sig_type=std_logic lab=vbs}
T {switched units, 7.5 uA fast} 690 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1760 0 0 {name=MVBPFC l=0.5u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1730 0 1 {name=l183 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1220 1790 0 1 {name=l184 sig_type=std_logic lab=nvbp}
C {lab_pin.sym} 1220 1760 0 1 {name=l185 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1180 1760 0 0 {name=l186 sig_type=std_logic lab=vbnc}
T {cascode, same as the diode's} 1290 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1760 0 0 {name=MVBPF l=4u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1730 0 1 {name=l187 sig_type=std_logic lab=nvbp}
C {lab_pin.sym} 1820 1790 0 1 {name=l188 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1820 1760 0 1 {name=l189 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1780 1760 0 0 {name=l190 sig_type=std_logic lab=vbn}
T {fixed unit, 2.5 uA} 1890 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1760 0 0 {name=MQVBPC l=0.5u w=4u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1730 0 1 {name=l191 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2420 1790 0 1 {name=l192 sig_type=std_logic lab=svbp}
C {lab_pin.sym} 2420 1760 0 1 {name=l193 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2380 1760 0 0 {name=l194 sig_type=std_logic lab=vbnc}
T {cascode, same as the diode's} 2490 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1760 0 0 {name=MQVBP l=4u w=2u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1730 0 1 {name=l195 sig_type=std_logic lab=svbp}
C {lab_pin.sym} 3020 1790 0 1 {name=l196 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 3020 1760 0 1 {name=l197 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2980 1760 0 0 {name=l198 sig_type=std_logic lab=vbs}
T {switched units, 7.5 uA fast} 3090 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1980 0 0 {name=MJ l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1950 0 1 {name=l199 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 2010 0 1 {name=l200 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 1980 0 1 {name=l201 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 1980 0 0 {name=l202 sig_type=std_logic lab=vbp}
T {the cell's MJ, fixed size} 90 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1980 0 0 {name=CJ model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 600 1950 0 1 {name=l203 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 600 2010 0 1 {name=l204 sig_type=std_logic lab=vbp}
T {holds vbp to vdda} 690 1940 0 0 0.2 0.2 {}
