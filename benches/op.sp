idle state of the current-to-voltage stage: no DC current in Rf, summing nodes at vsum

.include spice/dowtap_array.sp

.param slow=0
.param fs={10u/(1+3*slow)}
.param vstart=0.45

vsup_a vdda 0 {vdd}
vsup_d vddd 0 {vddd}
vrng rng 0 {slow*vddd}

* photodiode at mid-scale
vpd_bias kpd 0 1.2
cpd kpd iin 1p
rpd kpd iin 100meg
ipd kpd iin {fs}

* clr sets every cell to i = 0 on its own J with the steers open, as reset does; the cells are then
* steered by the code of chip 0, none writing, bus on the dump
vwr wr 0 0
vclr clr 0 pwl(0 {vddd} 200n {vddd} 200.2n 0)
vdump dump 0 {vddd}
vhigh high 0 pwl(0 0 250n 0 250.2n {vddd})

xbias vdda 0 rng vbp ibconv ibmid ibamp ibcmi ibcas vsum bref bref dowtap_bias
xconv vdda 0 iin bus ibconv ibmid rg rg dowtap_conv
xarray vdda 0 vddd 0 bus sump sumn
+ wr wr wr wr wr wr wr wr wr wr wr wr wr wr wr wr
+ high wr wr wr wr high high high high wr high wr high high wr wr
+ wr high high high high wr wr wr wr high wr high wr wr high high
+ dump clr vbp ibcas dowtap_array

* the current-to-voltage stage
xota vdda 0 sumn sump outp outn vsum ibamp cmf cmf dowtap_ota
xrfp vdda 0 sump outp rng dowtap_rf
xrfn vdda 0 sumn outn rng dowtap_rf
xcmi vdda 0 sump sumn vsum ibcmi cml cml dowtap_cmi
cload_p outp 0 1p
cload_n outn 0 1p

.nodeset v(sump)={vstart} v(sumn)={vstart} v(outp)={vstart} v(outn)={vstart} v(bus)={vstart}

.probe i(xrfp:4) i(xrfn:4) i(xcmi:3) i(xcmi:4)

.save v(sump) v(sumn) v(outp) v(outn) v(vsum) xrfp:out#branch xrfn:out#branch xcmi:sump#branch xcmi:sumn#branch

.control
tran 1n 500n
rusage
meas tran rf_p find xrfp:out#branch at=500n
meas tran rf_n find xrfn:out#branch at=500n
meas tran cmi_p find xcmi:sump#branch at=500n
meas tran cmi_n find xcmi:sumn#branch at=500n
let sum_cm_v = (v(sump) + v(sumn))/2 - v(vsum)
let out_cm_v = (v(outp) + v(outn))/2 - v(vsum)
meas tran sum_cm find sum_cm_v at=500n
meas tran out_cm find out_cm_v at=500n
let rf_p_ua = rf_p*1e6
let rf_n_ua = rf_n*1e6
let cmi_p_ua = cmi_p*1e6
let cmi_n_ua = cmi_n*1e6
let sum_cm_mv = sum_cm*1e3
let out_cm_mv = out_cm*1e3
echo "rf_p_ua = $&rf_p_ua"
echo "rf_n_ua = $&rf_n_ua"
echo "cmi_p_ua = $&cmi_p_ua"
echo "cmi_n_ua = $&cmi_n_ua"
echo "sum_cm_mv = $&sum_cm_mv"
echo "out_cm_mv = $&out_cm_mv"
.endc
.end
