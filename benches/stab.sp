loop gains of the amplifier, the summing-node common mode and the conveyor, Tian's two injections

.include spice/dowtap_array.sp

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

* the current-to-voltage stage, opened at each loop
xota vdda 0 sumn sump outp outn vsum ibamp cmfo cmfi dowtap_ota
xrfp vdda 0 sump fbp rng dowtap_rf
xrfn vdda 0 sumn fbn rng dowtap_rf
xcmi vdda 0 sump sumn vsum ibcmi cmlo cmli dowtap_cmi
cload_p outp 0 1p
cload_n outn 0 1p

* probes, the driving side first
vdm_p outp fbp dc 0 ac 0
vdm_n outn fbn dc 0 ac 0
idm_p 0 fbp dc 0 ac 0
idm_n 0 fbn dc 0 ac 0
vcm cmfo cmfi dc 0 ac 0
icm 0 cmfi dc 0 ac 0
vcmi cmlo cmli dc 0 ac 0
icmi 0 cmli dc 0 ac 0
vconv rga rgb dc 0 ac 0
iconv 0 rgb dc 0 ac 0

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

.control
set wr_singlescale
set wr_vecnames

* differential loop
alter @vdm_p[acmag] = 1
alter @vdm_n[acmag] = 1
alter @vdm_n[acphase] = 180
ac dec 10 100k 3g
let tv = -(v(outp) - v(outn))/(v(fbp) - v(fbn))
alter @vdm_p[acmag] = 0
alter @vdm_n[acmag] = 0
alter @idm_p[acmag] = 1
alter @idm_n[acmag] = 1
alter @idm_n[acphase] = 180
ac dec 10 100k 3g
let idr = (i(vdm_p) - i(vdm_n))/2
let ti = -idr/(idr + 1)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let t_re = real(t)
let t_im = imag(t)
wrdata loop_amp.txt t_re t_im
alter @idm_p[acmag] = 0
alter @idm_n[acmag] = 0

* amplifier common-mode loop
alter @vcm[acmag] = 1
ac dec 10 100k 3g
let tv = -v(cmfo)/v(cmfi)
alter @vcm[acmag] = 0
alter @icm[acmag] = 1
ac dec 10 100k 3g
let ti = -i(vcm)/(i(vcm) + 1)
let t = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let t_re = real(t)
let t_im = imag(t)
wrdata loop_amp_cm.txt t_re t_im
alter @icm[acmag] = 0

* summing-node common mode
alter @vcmi[acmag] = 1
ac dec 10 100k 3g
let tv = -v(cmlo)/v(cmli)
alter @vcmi[acmag] = 0
alter @icmi[acmag] = 1
ac dec 10 100k 3g
let ti = -i(vcmi)/(i(vcmi) + 1)
let t = (ac5.tv*ti - 1)/(ac5.tv + ti + 2)
let t_re = real(t)
let t_im = imag(t)
wrdata loop_cmi.txt t_re t_im
alter @icmi[acmag] = 0

* conveyor regulation
alter @vconv[acmag] = 1
ac dec 10 100k 3g
let tv = -v(rga)/v(rgb)
alter @vconv[acmag] = 0
alter @iconv[acmag] = 1
ac dec 10 100k 3g
let ti = -i(vconv)/(i(vconv) + 1)
let t = (ac7.tv*ti - 1)/(ac7.tv + ti + 2)
let t_re = real(t)
let t_im = imag(t)
wrdata loop_conv.txt t_re t_im
.endc
.end
