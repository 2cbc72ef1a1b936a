* dowtap_core whole analog channel with its control-line drivers; its contents are kept apart so
* that a testbench can place them at its top level, where ngspice can probe the array's ports

.subckt dowtap_core vdda vssa vddd vssd iin outp outn rng
+ wr0 wr1 wr2 wr3 wr4 wr5 wr6 wr7 wr8 wr9 wr10 wr11 wr12 wr13 wr14 wr15
+ p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15
+ n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15
+ dump clr

.include dowtap_core_body.sp
.ends
