* dowtap_array sixteen current-memory cells with their steering elements

.subckt dowtap_array vdda vssa vddd vssd bus sump sumn
+ wr0 wr1 wr2 wr3 wr4 wr5 wr6 wr7 wr8 wr9 wr10 wr11 wr12 wr13 wr14 wr15
+ p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15
+ n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15
+ dump clr vbp ibcas

* cells and steers
xcell0 vdda vssa vddd vssd bus q0 wr0 p0 n0 clr vbp ibcas dowtap_cell
xsteer0 vddd vssa q0 sump sumn p0 n0 dowtap_steer
xcell1 vdda vssa vddd vssd bus q1 wr1 p1 n1 clr vbp ibcas dowtap_cell
xsteer1 vddd vssa q1 sump sumn p1 n1 dowtap_steer
xcell2 vdda vssa vddd vssd bus q2 wr2 p2 n2 clr vbp ibcas dowtap_cell
xsteer2 vddd vssa q2 sump sumn p2 n2 dowtap_steer
xcell3 vdda vssa vddd vssd bus q3 wr3 p3 n3 clr vbp ibcas dowtap_cell
xsteer3 vddd vssa q3 sump sumn p3 n3 dowtap_steer
xcell4 vdda vssa vddd vssd bus q4 wr4 p4 n4 clr vbp ibcas dowtap_cell
xsteer4 vddd vssa q4 sump sumn p4 n4 dowtap_steer
xcell5 vdda vssa vddd vssd bus q5 wr5 p5 n5 clr vbp ibcas dowtap_cell
xsteer5 vddd vssa q5 sump sumn p5 n5 dowtap_steer
xcell6 vdda vssa vddd vssd bus q6 wr6 p6 n6 clr vbp ibcas dowtap_cell
xsteer6 vddd vssa q6 sump sumn p6 n6 dowtap_steer
xcell7 vdda vssa vddd vssd bus q7 wr7 p7 n7 clr vbp ibcas dowtap_cell
xsteer7 vddd vssa q7 sump sumn p7 n7 dowtap_steer
xcell8 vdda vssa vddd vssd bus q8 wr8 p8 n8 clr vbp ibcas dowtap_cell
xsteer8 vddd vssa q8 sump sumn p8 n8 dowtap_steer
xcell9 vdda vssa vddd vssd bus q9 wr9 p9 n9 clr vbp ibcas dowtap_cell
xsteer9 vddd vssa q9 sump sumn p9 n9 dowtap_steer
xcell10 vdda vssa vddd vssd bus q10 wr10 p10 n10 clr vbp ibcas dowtap_cell
xsteer10 vddd vssa q10 sump sumn p10 n10 dowtap_steer
xcell11 vdda vssa vddd vssd bus q11 wr11 p11 n11 clr vbp ibcas dowtap_cell
xsteer11 vddd vssa q11 sump sumn p11 n11 dowtap_steer
xcell12 vdda vssa vddd vssd bus q12 wr12 p12 n12 clr vbp ibcas dowtap_cell
xsteer12 vddd vssa q12 sump sumn p12 n12 dowtap_steer
xcell13 vdda vssa vddd vssd bus q13 wr13 p13 n13 clr vbp ibcas dowtap_cell
xsteer13 vddd vssa q13 sump sumn p13 n13 dowtap_steer
xcell14 vdda vssa vddd vssd bus q14 wr14 p14 n14 clr vbp ibcas dowtap_cell
xsteer14 vddd vssa q14 sump sumn p14 n14 dowtap_steer
xcell15 vdda vssa vddd vssd bus q15 wr15 p15 n15 clr vbp ibcas dowtap_cell
xsteer15 vddd vssa q15 sump sumn p15 n15 dowtap_steer

* bus replica during the read half; it also makes the cascode bias of the row on ibcas
xdump vdda vssa vddd vssd bus dump vbp ibcas dowtap_dump

* end dummies
xdummy_left vdda vssa bus dowtap_dummy
xdummy_right vdda vssa bus dowtap_dummy

* wire loads, estimated for an 18-slice row at 12 um pitch; the array's schematic for LVS leaves them out
xw_bus bus vssa cparasitic c=60f
xw_sump sump vssa cparasitic c=70f
xw_sumn sumn vssa cparasitic c=70f
xw_vbp vbp vdda cparasitic c=50f
xw_ibcas ibcas vdda cparasitic c=50f
xw_clr clr vssd cparasitic c=50f
xw_dump dump vssd cparasitic c=10f
xw_q0 q0 vssa cparasitic c=5f
xw_q1 q1 vssa cparasitic c=5f
xw_q2 q2 vssa cparasitic c=5f
xw_q3 q3 vssa cparasitic c=5f
xw_q4 q4 vssa cparasitic c=5f
xw_q5 q5 vssa cparasitic c=5f
xw_q6 q6 vssa cparasitic c=5f
xw_q7 q7 vssa cparasitic c=5f
xw_q8 q8 vssa cparasitic c=5f
xw_q9 q9 vssa cparasitic c=5f
xw_q10 q10 vssa cparasitic c=5f
xw_q11 q11 vssa cparasitic c=5f
xw_q12 q12 vssa cparasitic c=5f
xw_q13 q13 vssa cparasitic c=5f
xw_q14 q14 vssa cparasitic c=5f
xw_q15 q15 vssa cparasitic c=5f
xw_p0 p0 vssd cparasitic c=15f
xw_n0 n0 vssd cparasitic c=15f
xw_wr0 wr0 vssd cparasitic c=15f
xw_p1 p1 vssd cparasitic c=15f
xw_n1 n1 vssd cparasitic c=15f
xw_wr1 wr1 vssd cparasitic c=15f
xw_p2 p2 vssd cparasitic c=15f
xw_n2 n2 vssd cparasitic c=15f
xw_wr2 wr2 vssd cparasitic c=15f
xw_p3 p3 vssd cparasitic c=15f
xw_n3 n3 vssd cparasitic c=15f
xw_wr3 wr3 vssd cparasitic c=15f
xw_p4 p4 vssd cparasitic c=15f
xw_n4 n4 vssd cparasitic c=15f
xw_wr4 wr4 vssd cparasitic c=15f
xw_p5 p5 vssd cparasitic c=15f
xw_n5 n5 vssd cparasitic c=15f
xw_wr5 wr5 vssd cparasitic c=15f
xw_p6 p6 vssd cparasitic c=15f
xw_n6 n6 vssd cparasitic c=15f
xw_wr6 wr6 vssd cparasitic c=15f
xw_p7 p7 vssd cparasitic c=15f
xw_n7 n7 vssd cparasitic c=15f
xw_wr7 wr7 vssd cparasitic c=15f
xw_p8 p8 vssd cparasitic c=15f
xw_n8 n8 vssd cparasitic c=15f
xw_wr8 wr8 vssd cparasitic c=15f
xw_p9 p9 vssd cparasitic c=15f
xw_n9 n9 vssd cparasitic c=15f
xw_wr9 wr9 vssd cparasitic c=15f
xw_p10 p10 vssd cparasitic c=15f
xw_n10 n10 vssd cparasitic c=15f
xw_wr10 wr10 vssd cparasitic c=15f
xw_p11 p11 vssd cparasitic c=15f
xw_n11 n11 vssd cparasitic c=15f
xw_wr11 wr11 vssd cparasitic c=15f
xw_p12 p12 vssd cparasitic c=15f
xw_n12 n12 vssd cparasitic c=15f
xw_wr12 wr12 vssd cparasitic c=15f
xw_p13 p13 vssd cparasitic c=15f
xw_n13 n13 vssd cparasitic c=15f
xw_wr13 wr13 vssd cparasitic c=15f
xw_p14 p14 vssd cparasitic c=15f
xw_n14 n14 vssd cparasitic c=15f
xw_wr14 wr14 vssd cparasitic c=15f
xw_p15 p15 vssd cparasitic c=15f
xw_n15 n15 vssd cparasitic c=15f
xw_wr15 wr15 vssd cparasitic c=15f
.ends
