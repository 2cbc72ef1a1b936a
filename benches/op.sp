operating point of the current-to-voltage stage: no DC current in Rf, summing nodes at vsum

.include spice/dowtap_array.sp

.param slow=0
.param fs={10u/(1+3*slow)}
.param vstart={0.41-0.1*slow}

vsup_a vdda 0 {vdd}
vsup_d vddd 0 {vddd}
vrng rng 0 {slow*vddd}

* photodiode at mid-scale
vpd_bias kpd 0 1.2
cpd kpd iin 1p
rpd kpd iin 100meg
ipd kpd iin {fs}

* cells steered by the code of chip 0, none writing, bus on the dump
vwr wr 0 0
vclr clr 0 0
vdump dump 0 {vddd}
vhigh high 0 {vddd}

xbias vdda 0 rng vbp vbpc ibconv ibmid ibamp ibcmi vsum dowtap_bias
xconv vdda 0 iin bus ibconv ibmid rga rgb dowtap_conv
xarray vdda 0 vddd 0 bus sump sumn
+ wr wr wr wr wr wr wr wr wr wr wr wr wr wr wr wr
+ high wr wr wr wr high high high high wr high wr high high wr wr
+ wr high high high high wr wr wr wr high wr high wr wr high high
+ dump clr vbp vbpc dowtap_array

* the current-to-voltage stage
xota vdda 0 sumn sump outp outn vsum ibamp cmf cmf dowtap_ota
xrfp vdda 0 sump outp rng dowtap_rf
xrfn vdda 0 sumn outn rng dowtap_rf
xcmi vdda 0 sump sumn vsum ibcmi cml cml dowtap_cmi
cload_p outp 0 1p
cload_n outn 0 1p

* 1 GOhm from each memory gate to its drain stands for the held charge, so the operating point is
* the hold state with no written current; its pole sits below 1 Hz
rhold0 xarray.xcell0.g xarray.q0 1g
rhold1 xarray.xcell1.g xarray.q1 1g
rhold2 xarray.xcell2.g xarray.q2 1g
rhold3 xarray.xcell3.g xarray.q3 1g
rhold4 xarray.xcell4.g xarray.q4 1g
rhold5 xarray.xcell5.g xarray.q5 1g
rhold6 xarray.xcell6.g xarray.q6 1g
rhold7 xarray.xcell7.g xarray.q7 1g
rhold8 xarray.xcell8.g xarray.q8 1g
rhold9 xarray.xcell9.g xarray.q9 1g
rhold10 xarray.xcell10.g xarray.q10 1g
rhold11 xarray.xcell11.g xarray.q11 1g
rhold12 xarray.xcell12.g xarray.q12 1g
rhold13 xarray.xcell13.g xarray.q13 1g
rhold14 xarray.xcell14.g xarray.q14 1g
rhold15 xarray.xcell15.g xarray.q15 1g

.nodeset v(sump)={vstart} v(sumn)={vstart} v(outp)={vstart} v(outn)={vstart}

.probe i(xrfp:4) i(xrfn:4) i(xcmi:3) i(xcmi:4)

.control
op
let rf_p_ua = xrfp:out#branch*1e6
let rf_n_ua = xrfn:out#branch*1e6
let cmi_p_ua = xcmi:sump#branch*1e6
let cmi_n_ua = xcmi:sumn#branch*1e6
let sum_cm_mv = ((v(sump) + v(sumn))/2 - v(vsum))*1e3
let out_cm_mv = ((v(outp) + v(outn))/2 - v(vsum))*1e3
echo "rf_p_ua = $&rf_p_ua"
echo "rf_n_ua = $&rf_n_ua"
echo "cmi_p_ua = $&cmi_p_ua"
echo "cmi_n_ua = $&cmi_n_ua"
echo "sum_cm_mv = $&sum_cm_mv"
echo "out_cm_mv = $&out_cm_mv"
.endc
.end
