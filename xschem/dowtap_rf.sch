v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R1 w=2u l=22.6u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 1 {name=l0 sig_type=std_logic lab=out}
C {lab_pin.sym} 0 230 0 1 {name=l1 sig_type=std_logic lab=mid}
T {2.98 kohm, 3 kohm with the closed switch} -60 250 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 500 200 0 0 {name=R2 w=2u l=70u model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 170 0 1 {name=l2 sig_type=std_logic lab=mid}
C {lab_pin.sym} 500 230 0 1 {name=l3 sig_type=std_logic lab=sum}
T {9.1 kohm, 12 kohm in all with the switch open} 440 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MN1 l=0.3u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l4 sig_type=std_logic lab=mid}
C {lab_pin.sym} 980 200 0 0 {name=l5 sig_type=std_logic lab=rngb}
C {lab_pin.sym} 1020 230 0 1 {name=l6 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1020 200 0 1 {name=l7 sig_type=std_logic lab=vssa}
T {range switch at the summing end, l=0.3u passes 0.5 v at ss_cold; 80 um cuts its resistance, which follows vdda, to a quarter of the 20 um switch} 940 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l8 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1480 200 0 0 {name=l9 sig_type=std_logic lab=rng}
C {lab_pin.sym} 1520 230 0 1 {name=l10 sig_type=std_logic lab=rngb}
C {lab_pin.sym} 1520 200 0 1 {name=l11 sig_type=std_logic lab=vdda}
T {gate inverter} 1440 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l12 sig_type=std_logic lab=rngb}
C {lab_pin.sym} 1980 200 0 0 {name=l13 sig_type=std_logic lab=rng}
C {lab_pin.sym} 2020 230 0 1 {name=l14 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2020 200 0 1 {name=l15 sig_type=std_logic lab=vssa}
T {gate inverter} 1940 250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2500 200 0 0 {name=C1 model=cap_cmim w=22u l=22u m=1 spiceprefix=X}
C {lab_pin.sym} 2500 170 0 1 {name=l16 sig_type=std_logic lab=out}
C {lab_pin.sym} 2500 230 0 1 {name=l17 sig_type=std_logic lab=sum}
T {cf 0.75 pf, set by the phase margin against 0.67 pf of array} 2440 250 0 0 0.15 0.15 {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=vdda}
C {iopin.sym} -400 30 0 0 {name=p1 lab=vssa}
C {iopin.sym} -400 60 0 0 {name=p2 lab=sum}
C {iopin.sym} -400 90 0 0 {name=p3 lab=out}
C {ipin.sym} -400 120 0 0 {name=p4 lab=rng}
