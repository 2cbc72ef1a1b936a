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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MP l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=sump}
C {lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=vssd}
C {lab_pin.sym} -20 0 0 0 {name=l4 sig_type=std_logic lab=gp}
T {sump switch, 4u carries FS with 45 mV drop at ss_cold (2u needs 0.5 V), same as the sumn switch so the charge matches} 90 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l5 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 250 0 1 {name=l6 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 20 220 0 1 {name=l7 sig_type=std_logic lab=vssd}
C {lab_pin.sym} -20 220 0 0 {name=l8 sig_type=std_logic lab=gn}
T {sumn switch, same as the sump switch} 90 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MAPP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l9 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 20 470 0 1 {name=l10 sig_type=std_logic lab=ap}
C {lab_pin.sym} 20 440 0 1 {name=l11 sig_type=std_logic lab=vddd}
C {lab_pin.sym} -20 440 0 0 {name=l12 sig_type=std_logic lab=p}
T {light load} 90 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=MAPR l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l13 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 20 690 0 1 {name=l14 sig_type=std_logic lab=ap}
C {lab_pin.sym} 20 660 0 1 {name=l15 sig_type=std_logic lab=vddd}
C {lab_pin.sym} -20 660 0 0 {name=l16 sig_type=std_logic lab=rdy}
T {light load} 90 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=MAPN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l17 sig_type=std_logic lab=ap}
C {lab_pin.sym} 20 910 0 1 {name=l18 sig_type=std_logic lab=s}
C {lab_pin.sym} 20 880 0 1 {name=l19 sig_type=std_logic lab=vssd}
C {lab_pin.sym} -20 880 0 0 {name=l20 sig_type=std_logic lab=p}
T {series pair} 90 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MANP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l21 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 20 1130 0 1 {name=l22 sig_type=std_logic lab=an}
C {lab_pin.sym} 20 1100 0 1 {name=l23 sig_type=std_logic lab=vddd}
C {lab_pin.sym} -20 1100 0 0 {name=l24 sig_type=std_logic lab=n}
T {light load} 90 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1320 0 0 {name=MANR l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l25 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 20 1350 0 1 {name=l26 sig_type=std_logic lab=an}
C {lab_pin.sym} 20 1320 0 1 {name=l27 sig_type=std_logic lab=vddd}
C {lab_pin.sym} -20 1320 0 0 {name=l28 sig_type=std_logic lab=rdy}
T {light load} 90 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1540 0 0 {name=MANN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1510 0 1 {name=l29 sig_type=std_logic lab=an}
C {lab_pin.sym} 20 1570 0 1 {name=l30 sig_type=std_logic lab=s}
C {lab_pin.sym} 20 1540 0 1 {name=l31 sig_type=std_logic lab=vssd}
C {lab_pin.sym} -20 1540 0 0 {name=l32 sig_type=std_logic lab=n}
T {series pair} 90 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MR l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l33 sig_type=std_logic lab=s}
C {lab_pin.sym} 620 30 0 1 {name=l34 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 620 0 0 1 {name=l35 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 580 0 0 0 {name=l36 sig_type=std_logic lab=rdy}
T {shared by both sides, p and n are never both high} 690 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 220 0 0 {name=MGPU l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 190 0 1 {name=l37 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 620 250 0 1 {name=l38 sig_type=std_logic lab=mn}
C {lab_pin.sym} 620 220 0 1 {name=l39 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 580 220 0 0 {name=l40 sig_type=std_logic lab=gn}
T {feeds gp and idle, so neither rises before gn is low} 690 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 440 0 0 {name=MGPA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 410 0 1 {name=l41 sig_type=std_logic lab=mn}
C {lab_pin.sym} 620 470 0 1 {name=l42 sig_type=std_logic lab=gp}
C {lab_pin.sym} 620 440 0 1 {name=l43 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 580 440 0 0 {name=l44 sig_type=std_logic lab=ap}
T {series pair, slow enough that idle falls before gp reaches the switch threshold} 690 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 660 0 0 {name=MGPN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 630 0 1 {name=l45 sig_type=std_logic lab=gp}
C {lab_pin.sym} 620 690 0 1 {name=l46 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 620 660 0 1 {name=l47 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 580 660 0 0 {name=l48 sig_type=std_logic lab=ap}
T {light load} 690 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 880 0 0 {name=MGPX l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 850 0 1 {name=l49 sig_type=std_logic lab=gp}
C {lab_pin.sym} 620 910 0 1 {name=l50 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 620 880 0 1 {name=l51 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 580 880 0 0 {name=l52 sig_type=std_logic lab=gn}
T {holds gp low while gn is high} 690 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1100 0 0 {name=MGNU l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1070 0 1 {name=l53 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 620 1130 0 1 {name=l54 sig_type=std_logic lab=mp}
C {lab_pin.sym} 620 1100 0 1 {name=l55 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 580 1100 0 0 {name=l56 sig_type=std_logic lab=gp}
T {as MGPU} 690 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1320 0 0 {name=MGNA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1290 0 1 {name=l57 sig_type=std_logic lab=mp}
C {lab_pin.sym} 620 1350 0 1 {name=l58 sig_type=std_logic lab=gn}
C {lab_pin.sym} 620 1320 0 1 {name=l59 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 580 1320 0 0 {name=l60 sig_type=std_logic lab=an}
T {as MGPA} 690 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1540 0 0 {name=MGNN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1510 0 1 {name=l61 sig_type=std_logic lab=gn}
C {lab_pin.sym} 620 1570 0 1 {name=l62 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 620 1540 0 1 {name=l63 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 580 1540 0 0 {name=l64 sig_type=std_logic lab=an}
T {as MGPN} 690 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MGNX l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l65 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1220 30 0 1 {name=l66 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 1220 0 0 1 {name=l67 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 1180 0 0 0 {name=l68 sig_type=std_logic lab=gp}
T {as MGPX} 1290 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 220 0 0 {name=MIU l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 190 0 1 {name=l69 sig_type=std_logic lab=mn}
C {lab_pin.sym} 1220 250 0 1 {name=l70 sig_type=std_logic lab=idle}
C {lab_pin.sym} 1220 220 0 1 {name=l71 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1180 220 0 0 {name=l72 sig_type=std_logic lab=gp}
T {light load} 1290 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 440 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 410 0 1 {name=l73 sig_type=std_logic lab=idle}
C {lab_pin.sym} 1220 470 0 1 {name=l74 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 1220 440 0 1 {name=l75 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 1180 440 0 0 {name=l76 sig_type=std_logic lab=gp}
T {pulls idle down before gp reaches the switch threshold} 1290 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 660 0 0 {name=MIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l77 sig_type=std_logic lab=idle}
C {lab_pin.sym} 1220 690 0 1 {name=l78 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 1220 660 0 1 {name=l79 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 1180 660 0 0 {name=l80 sig_type=std_logic lab=gn}
T {as MIP} 1290 620 0 0 0.2 0.2 {}
