v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p0 lab=vdda}
C {iopin.sym} -400 -570 0 0 {name=p1 lab=vssa}
C {iopin.sym} -400 -540 0 0 {name=p2 lab=iin}
C {opin.sym} -400 -510 0 0 {name=p3 lab=iout}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=ibconv}
C {iopin.sym} -400 -450 0 0 {name=p5 lab=ibmid}
C {opin.sym} -400 -420 0 0 {name=p6 lab=rga}
C {ipin.sym} -400 -390 0 0 {name=p7 lab=rgb}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPM l=2u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=ibmid}
C {lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 0 0 0 {name=l4 sig_type=std_logic lab=ibmid}
T {diode on the bias line, 10 uA} 90 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CM model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l5 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 600 30 0 1 {name=l6 sig_type=std_logic lab=ibmid}
T {holds ibmid to vdda} 690 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPMF l=2u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l7 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1220 30 0 1 {name=l8 sig_type=std_logic lab=mf}
C {lab_pin.sym} 1220 0 0 1 {name=l9 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1180 0 0 0 {name=l10 sig_type=std_logic lab=ibmid}
T {one copy of ibmid} 1290 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MNFC l=0.5u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l11 sig_type=std_logic lab=vnf}
C {lab_pin.sym} 1820 30 0 1 {name=l12 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1820 0 0 1 {name=l13 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1780 0 0 0 {name=l14 sig_type=std_logic lab=vcb}
T {puts the diode drain at vref, as the sink's} 1890 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MNF l=4u w=8u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l15 sig_type=std_logic lab=vref}
C {lab_pin.sym} 2420 30 0 1 {name=l16 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2420 0 0 1 {name=l17 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2380 0 0 0 {name=l18 sig_type=std_logic lab=vnf}
T {diode, low vdsat, long for low gds at iin} 2490 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 0 0 0 {name=CNF model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 -30 0 1 {name=l19 sig_type=std_logic lab=vnf}
C {lab_pin.sym} 3000 30 0 1 {name=l20 sig_type=std_logic lab=vssa}
T {holds vnf to vssa} 3090 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MSF l=4u w=8u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l21 sig_type=std_logic lab=iin}
C {lab_pin.sym} 20 250 0 1 {name=l22 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 220 0 1 {name=l23 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -20 220 0 0 {name=l24 sig_type=std_logic lab=vnf}
T {mid-scale sink, copy of MNF} 90 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 220 0 0 {name=MPK l=2u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 190 0 1 {name=l25 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 620 250 0 1 {name=l26 sig_type=std_logic lab=ibconv}
C {lab_pin.sym} 620 220 0 1 {name=l27 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 580 220 0 0 {name=l28 sig_type=std_logic lab=ibconv}
T {diode on the bias line, 10 uA} 690 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 220 0 0 {name=CK model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 190 0 1 {name=l29 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1200 250 0 1 {name=l30 sig_type=std_logic lab=ibconv}
T {holds ibconv to vdda} 1290 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 220 0 0 {name=MPKN l=2u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 190 0 1 {name=l31 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1820 250 0 1 {name=l32 sig_type=std_logic lab=kn}
C {lab_pin.sym} 1820 220 0 1 {name=l33 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1780 220 0 0 {name=l34 sig_type=std_logic lab=ibconv}
T {10 uA into the keep-on diode} 1890 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 220 0 0 {name=MNKC l=0.5u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 190 0 1 {name=l35 sig_type=std_logic lab=vnk}
C {lab_pin.sym} 2420 250 0 1 {name=l36 sig_type=std_logic lab=vref}
C {lab_pin.sym} 2420 220 0 1 {name=l37 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2380 220 0 0 {name=l38 sig_type=std_logic lab=vcb}
T {puts the diode drain at vref} 2490 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 220 0 0 {name=MNK l=4u w=8u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 190 0 1 {name=l39 sig_type=std_logic lab=vref}
C {lab_pin.sym} 3020 250 0 1 {name=l40 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 3020 220 0 1 {name=l41 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2980 220 0 0 {name=l42 sig_type=std_logic lab=vnk}
T {keep-on diode} 3090 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 440 0 0 {name=CNK model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 0 410 0 1 {name=l43 sig_type=std_logic lab=vnk}
C {lab_pin.sym} 0 470 0 1 {name=l44 sig_type=std_logic lab=vssa}
T {holds vnk to vssa} 90 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 440 0 0 {name=MSK l=4u w=8u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 410 0 1 {name=l45 sig_type=std_logic lab=iin}
C {lab_pin.sym} 620 470 0 1 {name=l46 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 620 440 0 1 {name=l47 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 580 440 0 0 {name=l48 sig_type=std_logic lab=vnk}
T {keep-on sink, 2 FS, cascode never starves} 690 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 440 0 0 {name=MPKS l=2u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 410 0 1 {name=l49 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1220 470 0 1 {name=l50 sig_type=std_logic lab=kp}
C {lab_pin.sym} 1220 440 0 1 {name=l51 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1180 440 0 0 {name=l52 sig_type=std_logic lab=ibconv}
T {keep-on return, 2 FS} 1290 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 440 0 0 {name=MPCB l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 410 0 1 {name=l53 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1820 470 0 1 {name=l54 sig_type=std_logic lab=vcb}
C {lab_pin.sym} 1820 440 0 1 {name=l55 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1780 440 0 0 {name=l56 sig_type=std_logic lab=ibconv}
T {5 uA for the cascode bias} 1890 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 440 0 0 {name=MCB l=5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 410 0 1 {name=l57 sig_type=std_logic lab=vcb}
C {lab_pin.sym} 2420 470 0 1 {name=l58 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2420 440 0 1 {name=l59 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2380 440 0 0 {name=l60 sig_type=std_logic lab=vcb}
T {long diode, sets vref near 0.2 V} 2490 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 440 0 0 {name=MPT l=2u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 410 0 1 {name=l61 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3020 470 0 1 {name=l62 sig_type=std_logic lab=tl}
C {lab_pin.sym} 3020 440 0 1 {name=l63 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2980 440 0 0 {name=l64 sig_type=std_logic lab=ibconv}
T {10 uA tail} 3090 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=MA1 l=0.5u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l65 sig_type=std_logic lab=tl}
C {lab_pin.sym} 20 690 0 1 {name=l66 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 660 0 1 {name=l67 sig_type=std_logic lab=tl}
C {lab_pin.sym} -20 660 0 0 {name=l68 sig_type=std_logic lab=iin}
T {input pair, well on the tail} 90 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 660 0 0 {name=MA2 l=0.5u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 630 0 1 {name=l69 sig_type=std_logic lab=tl}
C {lab_pin.sym} 620 690 0 1 {name=l70 sig_type=std_logic lab=n2}
C {lab_pin.sym} 620 660 0 1 {name=l71 sig_type=std_logic lab=tl}
C {lab_pin.sym} 580 660 0 0 {name=l72 sig_type=std_logic lab=vref}
T {input pair, well on the tail} 690 620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 660 0 0 {name=RA1 w=0.5u l=48u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 630 0 1 {name=l73 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1200 690 0 1 {name=l74 sig_type=std_logic lab=n1b}
T {25 kOhm, gain near 1.5 above the zero} 1290 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 660 0 0 {name=CB1 model=cap_cmim w=8.4u l=8.4u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 630 0 1 {name=l77 sig_type=std_logic lab=n1b}
C {lab_pin.sym} 2400 690 0 1 {name=l78 sig_type=std_logic lab=vssa}
T {105 fF, zero with RA1 near 60 MHz} 2490 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 660 0 0 {name=MNL l=1u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 630 0 1 {name=l79 sig_type=std_logic lab=n1}
C {lab_pin.sym} 3020 690 0 1 {name=l80 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 3020 660 0 1 {name=l81 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2980 660 0 0 {name=l82 sig_type=std_logic lab=n2}
T {mirror output, high-impedance load of n1, short for a fast n2} 3090 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 880 0 0 {name=MPS l=2u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 850 0 1 {name=l85 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 620 910 0 1 {name=l86 sig_type=std_logic lab=rga}
C {lab_pin.sym} 620 880 0 1 {name=l87 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 580 880 0 0 {name=l88 sig_type=std_logic lab=ibconv}
T {10 uA follower bias} 690 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 880 0 0 {name=MSO l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 850 0 1 {name=l89 sig_type=std_logic lab=rga}
C {lab_pin.sym} 1220 910 0 1 {name=l90 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1220 880 0 1 {name=l91 sig_type=std_logic lab=rga}
C {lab_pin.sym} 1180 880 0 0 {name=l92 sig_type=std_logic lab=n1}
T {follower, wide for a low Vgs, n1 near 0.26 V (fast) and 0.15 V (slow)} 1290 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 880 0 0 {name=MC l=0.2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 850 0 1 {name=l93 sig_type=std_logic lab=iout}
C {lab_pin.sym} 1820 910 0 1 {name=l94 sig_type=std_logic lab=iin}
C {lab_pin.sym} 1820 880 0 1 {name=l95 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1780 880 0 0 {name=l96 sig_type=std_logic lab=rgb}
T {cascode, 8 um at L 0.2 lifts its gate so n1 clears the mirror knee} 1890 840 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MN2 l=1u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l901 sig_type=std_logic lab=n2}
C {lab_pin.sym} 20 1130 0 1 {name=l902 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 20 1100 0 1 {name=l903 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -20 1100 0 0 {name=l904 sig_type=std_logic lab=n2}
T {mirror diode on MA2} 90 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1100 0 0 {name=MPKC l=0.5u w=8u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1070 0 1 {name=l905 sig_type=std_logic lab=kp}
C {lab_pin.sym} 620 1130 0 1 {name=l906 sig_type=std_logic lab=iout}
C {lab_pin.sym} 620 1100 0 1 {name=l907 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 580 1100 0 0 {name=l908 sig_type=std_logic lab=vpc}
T {cascode, bus move no longer reaches the return} 690 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1100 0 0 {name=MPKNC l=0.5u w=8u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 1 {name=l909 sig_type=std_logic lab=kn}
C {lab_pin.sym} 1220 1130 0 1 {name=l910 sig_type=std_logic lab=vnk}
C {lab_pin.sym} 1220 1100 0 1 {name=l911 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1180 1100 0 0 {name=l912 sig_type=std_logic lab=vpc}
T {cascode, MPKN at the Vds of MPKS} 1290 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1100 0 0 {name=MPMFC l=0.5u w=8u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1070 0 1 {name=l913 sig_type=std_logic lab=mf}
C {lab_pin.sym} 1820 1130 0 1 {name=l914 sig_type=std_logic lab=vnf}
C {lab_pin.sym} 1820 1100 0 1 {name=l915 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1780 1100 0 0 {name=l916 sig_type=std_logic lab=vpc}
T {cascode, MPMF at the Vds of MPM} 1890 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1100 0 0 {name=MPBC l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1070 0 1 {name=l917 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2420 1130 0 1 {name=l918 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 2420 1100 0 1 {name=l919 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2380 1100 0 0 {name=l920 sig_type=std_logic lab=vpc}
T {long diode, cascode gate near 1 V below vdda, MPKS keeps 0.5 V} 2490 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1100 0 0 {name=MNBC l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1070 0 1 {name=l921 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 3020 1130 0 1 {name=l922 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 3020 1100 0 1 {name=l923 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2980 1100 0 0 {name=l924 sig_type=std_logic lab=vbd}
T {2.5 uA into the cascode diode, half of MNBD} 3090 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1320 0 0 {name=MPBN l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l925 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 1350 0 1 {name=l926 sig_type=std_logic lab=vbd}
C {lab_pin.sym} 20 1320 0 1 {name=l927 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 1320 0 0 {name=l928 sig_type=std_logic lab=ibconv}
T {5 uA for MNBD} 90 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1320 0 0 {name=MNBD l=4u w=8u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1290 0 1 {name=l929 sig_type=std_logic lab=vbd}
C {lab_pin.sym} 620 1350 0 1 {name=l930 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 620 1320 0 1 {name=l931 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 580 1320 0 0 {name=l932 sig_type=std_logic lab=vbd}
T {own diode for MNBC, so vpc needs none of the currents it cascodes} 690 1280 0 0 0.2 0.2 {}
