xbias vdda vssa rng_d vbp ibconv ibmid ibamp ibcmi ibcas vsum bref bref dowtap_bias
xconv vdda vssa iin bus ibconv ibmid rg rg dowtap_conv
xarray vdda vssa vddd vssd bus sump sumn
+ wr0_d wr1_d wr2_d wr3_d wr4_d wr5_d wr6_d wr7_d wr8_d wr9_d wr10_d wr11_d wr12_d wr13_d wr14_d wr15_d
+ p0_d p1_d p2_d p3_d p4_d p5_d p6_d p7_d p8_d p9_d p10_d p11_d p12_d p13_d p14_d p15_d
+ n0_d n1_d n2_d n3_d n4_d n5_d n6_d n7_d n8_d n9_d n10_d n11_d n12_d n13_d n14_d n15_d
+ dump_d clr_d vbp ibcas dowtap_array
xiv vdda vssa sump sumn outp outn vsum rng_d ibamp ibcmi dowtap_iv

* one kit buffer on vddd for each control line
xbuf_wr0 wr0_d wr0 vddd vssd sg13g2_buf_1
xbuf_wr1 wr1_d wr1 vddd vssd sg13g2_buf_1
xbuf_wr2 wr2_d wr2 vddd vssd sg13g2_buf_1
xbuf_wr3 wr3_d wr3 vddd vssd sg13g2_buf_1
xbuf_wr4 wr4_d wr4 vddd vssd sg13g2_buf_1
xbuf_wr5 wr5_d wr5 vddd vssd sg13g2_buf_1
xbuf_wr6 wr6_d wr6 vddd vssd sg13g2_buf_1
xbuf_wr7 wr7_d wr7 vddd vssd sg13g2_buf_1
xbuf_wr8 wr8_d wr8 vddd vssd sg13g2_buf_1
xbuf_wr9 wr9_d wr9 vddd vssd sg13g2_buf_1
xbuf_wr10 wr10_d wr10 vddd vssd sg13g2_buf_1
xbuf_wr11 wr11_d wr11 vddd vssd sg13g2_buf_1
xbuf_wr12 wr12_d wr12 vddd vssd sg13g2_buf_1
xbuf_wr13 wr13_d wr13 vddd vssd sg13g2_buf_1
xbuf_wr14 wr14_d wr14 vddd vssd sg13g2_buf_1
xbuf_wr15 wr15_d wr15 vddd vssd sg13g2_buf_1
xbuf_p0 p0_d p0 vddd vssd sg13g2_buf_1
xbuf_p1 p1_d p1 vddd vssd sg13g2_buf_1
xbuf_p2 p2_d p2 vddd vssd sg13g2_buf_1
xbuf_p3 p3_d p3 vddd vssd sg13g2_buf_1
xbuf_p4 p4_d p4 vddd vssd sg13g2_buf_1
xbuf_p5 p5_d p5 vddd vssd sg13g2_buf_1
xbuf_p6 p6_d p6 vddd vssd sg13g2_buf_1
xbuf_p7 p7_d p7 vddd vssd sg13g2_buf_1
xbuf_p8 p8_d p8 vddd vssd sg13g2_buf_1
xbuf_p9 p9_d p9 vddd vssd sg13g2_buf_1
xbuf_p10 p10_d p10 vddd vssd sg13g2_buf_1
xbuf_p11 p11_d p11 vddd vssd sg13g2_buf_1
xbuf_p12 p12_d p12 vddd vssd sg13g2_buf_1
xbuf_p13 p13_d p13 vddd vssd sg13g2_buf_1
xbuf_p14 p14_d p14 vddd vssd sg13g2_buf_1
xbuf_p15 p15_d p15 vddd vssd sg13g2_buf_1
xbuf_n0 n0_d n0 vddd vssd sg13g2_buf_1
xbuf_n1 n1_d n1 vddd vssd sg13g2_buf_1
xbuf_n2 n2_d n2 vddd vssd sg13g2_buf_1
xbuf_n3 n3_d n3 vddd vssd sg13g2_buf_1
xbuf_n4 n4_d n4 vddd vssd sg13g2_buf_1
xbuf_n5 n5_d n5 vddd vssd sg13g2_buf_1
xbuf_n6 n6_d n6 vddd vssd sg13g2_buf_1
xbuf_n7 n7_d n7 vddd vssd sg13g2_buf_1
xbuf_n8 n8_d n8 vddd vssd sg13g2_buf_1
xbuf_n9 n9_d n9 vddd vssd sg13g2_buf_1
xbuf_n10 n10_d n10 vddd vssd sg13g2_buf_1
xbuf_n11 n11_d n11 vddd vssd sg13g2_buf_1
xbuf_n12 n12_d n12 vddd vssd sg13g2_buf_1
xbuf_n13 n13_d n13 vddd vssd sg13g2_buf_1
xbuf_n14 n14_d n14 vddd vssd sg13g2_buf_1
xbuf_n15 n15_d n15 vddd vssd sg13g2_buf_1
xbuf_dump dump_d dump vddd vssd sg13g2_buf_1
xbuf_clr clr_d clr vddd vssd sg13g2_buf_1
xbuf_rng rng_d rng vddd vssd sg13g2_buf_1

* supply decoupling, about 5 pF each; the series rppd of about 40 Ohm damps the 2 nH bond wires
xdec_a deca vssa cap_cmim w=58u l=58u
xrdec_a vdda deca vssa rppd w=4u l=0.4u
xdec_d decd vssd cap_cmim w=58u l=58u
xrdec_d vddd decd vssd rppd w=4u l=0.4u

* bias and range lines
xw_rng rng_d vssd cparasitic c=40f
xw_vsum vsum vssa cparasitic c=40f
xw_ibconv ibconv vssa cparasitic c=20f
xw_ibmid ibmid vssa cparasitic c=20f
xw_ibamp ibamp vssa cparasitic c=30f
xw_ibcmi ibcmi vssa cparasitic c=30f
xw_iin iin vssa cparasitic c=20f
