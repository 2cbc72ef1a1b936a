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

.ends
