* the channel as it sits on the sensor chip: supplies, photodiode, control lines, sampling load

* supplies through 1 Ohm and 2 nH, grounds joined by a 20 Ohm shared return; only the start-up testbench ramps them
vsup_a vdda_pin vdda_rip pwl(0 {supply_start*vdd} {supply_ramp} {vdd})
vripple vdda_rip 0 sin(0 {ripple} 1meg {ripple_start})
rsup_a vdda_pin vdda_l 1
lsup_a vdda_l vdda 2n
vsup_d vddd_pin 0 pwl(0 {supply_start*vddd} {supply_ramp} {vddd})
rsup_d vddd_pin vddd_l 1
lsup_d vddd_l vddd 2n
rret_a vssa vssa_l 1
lret_a vssa_l 0 2n
rret_d vssd vssd_l 1
lret_d vssd_l 0 2n
rshared vssa vssd 20

* photodiode: 1 pF and 100 MOhm, cathode on its own clean bias
vpd_bias kpd 0 pwl(0 {1.2*supply_start} {supply_ramp} 1.2)
cpd kpd iin 1p
rpd kpd iin 100meg

* logic outputs through 100 Ohm, the output resistance of a small flip-flop
rlogic_wr0 lwr0 wr0 100
rlogic_wr1 lwr1 wr1 100
rlogic_wr2 lwr2 wr2 100
rlogic_wr3 lwr3 wr3 100
rlogic_wr4 lwr4 wr4 100
rlogic_wr5 lwr5 wr5 100
rlogic_wr6 lwr6 wr6 100
rlogic_wr7 lwr7 wr7 100
rlogic_wr8 lwr8 wr8 100
rlogic_wr9 lwr9 wr9 100
rlogic_wr10 lwr10 wr10 100
rlogic_wr11 lwr11 wr11 100
rlogic_wr12 lwr12 wr12 100
rlogic_wr13 lwr13 wr13 100
rlogic_wr14 lwr14 wr14 100
rlogic_wr15 lwr15 wr15 100
rlogic_p0 lp0 p0 100
rlogic_p1 lp1 p1 100
rlogic_p2 lp2 p2 100
rlogic_p3 lp3 p3 100
rlogic_p4 lp4 p4 100
rlogic_p5 lp5 p5 100
rlogic_p6 lp6 p6 100
rlogic_p7 lp7 p7 100
rlogic_p8 lp8 p8 100
rlogic_p9 lp9 p9 100
rlogic_p10 lp10 p10 100
rlogic_p11 lp11 p11 100
rlogic_p12 lp12 p12 100
rlogic_p13 lp13 p13 100
rlogic_p14 lp14 p14 100
rlogic_p15 lp15 p15 100
rlogic_n0 ln0 n0 100
rlogic_n1 ln1 n1 100
rlogic_n2 ln2 n2 100
rlogic_n3 ln3 n3 100
rlogic_n4 ln4 n4 100
rlogic_n5 ln5 n5 100
rlogic_n6 ln6 n6 100
rlogic_n7 ln7 n7 100
rlogic_n8 ln8 n8 100
rlogic_n9 ln9 n9 100
rlogic_n10 ln10 n10 100
rlogic_n11 ln11 n11 100
rlogic_n12 ln12 n12 100
rlogic_n13 ln13 n13 100
rlogic_n14 ln14 n14 100
rlogic_n15 ln15 n15 100
rlogic_dump ldump dump 100
rlogic_clr lclr clr 100
rlogic_rng lrng rng 100

* sequencer's switching load on vddd
xlogic clk vddd vssd logic_load copies={logic}

.include ../spice/dowtap_core_body.sp

* sampling load
cload_p outp vssa 1p
cload_n outn vssa 1p
