loop gains of every feedback loop in the channel, Tian's two injections

.include spice/dowtap_array.sp

.param fs={10u/(1+3*slow)}
.param vstart=0.45

* supplies through the package, as in the other testbenches
vsup_a vdda_pin 0 {vdd}
rsup_a vdda_pin vdda_l 1
lsup_a vdda_l vdda 2n
vsup_d vddd_pin 0 {vddd}
rsup_d vddd_pin vddd_l 1
lsup_d vddd_l vddd 2n
rret_a vssa vssa_l 1
lret_a vssa_l 0 2n
rret_d vssd vssd_l 1
lret_d vssd_l 0 2n
rshared vssa vssd 20
xdec_a deca vssa cap_cmim w=58u l=58u
xrdec_a vdda deca vssa rppd w=4u l=0.4u
xdec_d decd vssd cap_cmim w=58u l=58u
xrdec_d vddd decd vssd rppd w=4u l=0.4u
vrng rng vssd {slow*vddd}

* photodiode at mid-scale
vpd_bias kpd 0 1.2
cpd kpd iin 1p
rpd kpd iin 100meg
ipd kpd iin {fs}

* cells steered by the code of chip 0, none writing, bus on the dump
vwr wr vssd 0
vclr clr vssd 0
vdump dump vssd {vddd}
vhigh high vssd {vddd}

xbias vdda vssa rng vbp ibconv ibmid ibamp ibcmi ibcas vsum out_bias in_bias dowtap_bias
xconv vdda vssa iin bus ibconv ibmid out_conv in_conv dowtap_conv
xarray vdda vssa vddd vssd bus sump sumn
+ wr wr wr wr wr wr wr wr wr wr wr wr wr wr wr wr
+ high wr wr wr wr high high high high wr high wr high high wr wr
+ wr high high high high wr wr wr wr high wr high wr wr high high
+ dump clr vbp ibcas dowtap_array

* the current-to-voltage stage, opened at each loop
xota vdda vssa sumn sump outp outn vsum ibamp out_cm in_cm dowtap_ota
xrfp vdda vssa sump fbp rng dowtap_rf
xrfn vdda vssa sumn fbn rng dowtap_rf
xcmi vdda vssa sump sumn vsum ibcmi out_cmi in_cmi dowtap_cmi
cload_p outp vssa 1p
cload_n outn vssa 1p

* probes, the driving side first
vdm_p outp fbp dc 0 ac 0
vdm_n outn fbn dc 0 ac 0
idm_p 0 fbp dc 0 ac 0
idm_n 0 fbn dc 0 ac 0
vcm out_cm in_cm dc 0 ac 0
icm 0 in_cm dc 0 ac 0
vcmi out_cmi in_cmi dc 0 ac 0
icmi 0 in_cmi dc 0 ac 0
vconv out_conv in_conv dc 0 ac 0
iconv 0 in_conv dc 0 ac 0
vbias out_bias in_bias dc 0 ac 0
ibias 0 in_bias dc 0 ac 0

.include benches/held_gates.sp

.nodeset v(sump)={vstart} v(sumn)={vstart} v(outp)={vstart} v(outn)={vstart} v(bus)={vstart}

.control
set wr_singlescale
set wr_vecnames
* the bias loop needs gmin stepping, so Newton from the nodesets is skipped, and every ac reuses the one
* operating point, since only the probes' ac magnitudes change
option noopiter
option noopac
op

* differential loop; the post joins each pair of runs as Tian did
alter @vdm_p[acmag] = 1
alter @vdm_n[acmag] = 1
alter @vdm_n[acphase] = 180
ac dec 10 10 3g
let tv = -(v(outp) - v(outn))/(v(fbp) - v(fbn))
let re = real(tv)
let im = imag(tv)
wrdata voltage_amp.txt re im
alter @vdm_p[acmag] = 0
alter @vdm_n[acmag] = 0
alter @idm_p[acmag] = 1
alter @idm_n[acmag] = 1
alter @idm_n[acphase] = 180
ac dec 10 10 3g
let idr = (i(vdm_p) - i(vdm_n))/2
let ti = -idr/(idr + 1)
let re = real(ti)
let im = imag(ti)
wrdata current_amp.txt re im
alter @idm_p[acmag] = 0
alter @idm_n[acmag] = 0

* single-ended loops, each opened at its own pair
alter @vcm[acmag] = 1
ac dec 10 10 3g
let tv = -v(out_cm)/v(in_cm)
let re = real(tv)
let im = imag(tv)
wrdata voltage_cm.txt re im
alter @vcm[acmag] = 0
alter @icm[acmag] = 1
ac dec 10 10 3g
let ti = -i(vcm)/(i(vcm) + 1)
let re = real(ti)
let im = imag(ti)
wrdata current_cm.txt re im
alter @icm[acmag] = 0

alter @vcmi[acmag] = 1
ac dec 10 10 3g
let tv = -v(out_cmi)/v(in_cmi)
let re = real(tv)
let im = imag(tv)
wrdata voltage_cmi.txt re im
alter @vcmi[acmag] = 0
alter @icmi[acmag] = 1
ac dec 10 10 3g
let ti = -i(vcmi)/(i(vcmi) + 1)
let re = real(ti)
let im = imag(ti)
wrdata current_cmi.txt re im
alter @icmi[acmag] = 0

alter @vconv[acmag] = 1
ac dec 10 10 3g
let tv = -v(out_conv)/v(in_conv)
let re = real(tv)
let im = imag(tv)
wrdata voltage_conv.txt re im
alter @vconv[acmag] = 0
alter @iconv[acmag] = 1
ac dec 10 10 3g
let ti = -i(vconv)/(i(vconv) + 1)
let re = real(ti)
let im = imag(ti)
wrdata current_conv.txt re im
alter @iconv[acmag] = 0

alter @vbias[acmag] = 1
ac dec 10 10 3g
let tv = -v(out_bias)/v(in_bias)
let re = real(tv)
let im = imag(tv)
wrdata voltage_bias.txt re im
alter @vbias[acmag] = 0
alter @ibias[acmag] = 1
ac dec 10 10 3g
let ti = -i(vbias)/(i(vbias) + 1)
let re = real(ti)
let im = imag(ti)
wrdata current_bias.txt re im
alter @ibias[acmag] = 0
rusage
.endc
.end
