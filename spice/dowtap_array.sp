* dowtap_array sixteen current-memory cells with their steering elements

.subckt dowtap_array vdda vssa vddd vssd bus sump sumn
+ wr0 wr1 wr2 wr3 wr4 wr5 wr6 wr7 wr8 wr9 wr10 wr11 wr12 wr13 wr14 wr15
+ p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15
+ n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15
+ dump clr vbp vbpc

* cells and steers, rdy and idle interlock each pair
xcell0 vdda vssa vddd vssd bus q0 wr0 clr vbp vbpc rdy0 idle0 dowtap_cell
xsteer0 vddd vssd q0 sump sumn p0 n0 rdy0 idle0 dowtap_steer
xcell1 vdda vssa vddd vssd bus q1 wr1 clr vbp vbpc rdy1 idle1 dowtap_cell
xsteer1 vddd vssd q1 sump sumn p1 n1 rdy1 idle1 dowtap_steer
xcell2 vdda vssa vddd vssd bus q2 wr2 clr vbp vbpc rdy2 idle2 dowtap_cell
xsteer2 vddd vssd q2 sump sumn p2 n2 rdy2 idle2 dowtap_steer
xcell3 vdda vssa vddd vssd bus q3 wr3 clr vbp vbpc rdy3 idle3 dowtap_cell
xsteer3 vddd vssd q3 sump sumn p3 n3 rdy3 idle3 dowtap_steer
xcell4 vdda vssa vddd vssd bus q4 wr4 clr vbp vbpc rdy4 idle4 dowtap_cell
xsteer4 vddd vssd q4 sump sumn p4 n4 rdy4 idle4 dowtap_steer
xcell5 vdda vssa vddd vssd bus q5 wr5 clr vbp vbpc rdy5 idle5 dowtap_cell
xsteer5 vddd vssd q5 sump sumn p5 n5 rdy5 idle5 dowtap_steer
xcell6 vdda vssa vddd vssd bus q6 wr6 clr vbp vbpc rdy6 idle6 dowtap_cell
xsteer6 vddd vssd q6 sump sumn p6 n6 rdy6 idle6 dowtap_steer
xcell7 vdda vssa vddd vssd bus q7 wr7 clr vbp vbpc rdy7 idle7 dowtap_cell
xsteer7 vddd vssd q7 sump sumn p7 n7 rdy7 idle7 dowtap_steer
xcell8 vdda vssa vddd vssd bus q8 wr8 clr vbp vbpc rdy8 idle8 dowtap_cell
xsteer8 vddd vssd q8 sump sumn p8 n8 rdy8 idle8 dowtap_steer
xcell9 vdda vssa vddd vssd bus q9 wr9 clr vbp vbpc rdy9 idle9 dowtap_cell
xsteer9 vddd vssd q9 sump sumn p9 n9 rdy9 idle9 dowtap_steer
xcell10 vdda vssa vddd vssd bus q10 wr10 clr vbp vbpc rdy10 idle10 dowtap_cell
xsteer10 vddd vssd q10 sump sumn p10 n10 rdy10 idle10 dowtap_steer
xcell11 vdda vssa vddd vssd bus q11 wr11 clr vbp vbpc rdy11 idle11 dowtap_cell
xsteer11 vddd vssd q11 sump sumn p11 n11 rdy11 idle11 dowtap_steer
xcell12 vdda vssa vddd vssd bus q12 wr12 clr vbp vbpc rdy12 idle12 dowtap_cell
xsteer12 vddd vssd q12 sump sumn p12 n12 rdy12 idle12 dowtap_steer
xcell13 vdda vssa vddd vssd bus q13 wr13 clr vbp vbpc rdy13 idle13 dowtap_cell
xsteer13 vddd vssd q13 sump sumn p13 n13 rdy13 idle13 dowtap_steer
xcell14 vdda vssa vddd vssd bus q14 wr14 clr vbp vbpc rdy14 idle14 dowtap_cell
xsteer14 vddd vssd q14 sump sumn p14 n14 rdy14 idle14 dowtap_steer
xcell15 vdda vssa vddd vssd bus q15 wr15 clr vbp vbpc rdy15 idle15 dowtap_cell
xsteer15 vddd vssd q15 sump sumn p15 n15 rdy15 idle15 dowtap_steer

* bus replica during the read half
xdump vdda vssa vddd vssd bus dump vbp vbpc dowtap_dump

* end dummies
xdummy_left vdda vssa bus dowtap_dummy
xdummy_right vdda vssa bus dowtap_dummy

* wire loads, estimated for an 18-cell row at 12 um pitch
xw_bus bus vssa cparasitic c=60f
xw_sump sump vssa cparasitic c=70f
xw_sumn sumn vssa cparasitic c=70f
xw_vbp vbp vdda cparasitic c=50f
xw_vbpc vbpc vdda cparasitic c=50f
xw_clr clr vssd cparasitic c=50f
xw_dump dump vssd cparasitic c=10f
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
