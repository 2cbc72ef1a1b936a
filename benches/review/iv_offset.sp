output offset of the current-to-voltage stage alone with no differential input, against the standard peak

.include spice/dowtap_iv.sp

.param slow=0
.param fs={10u/(1+3*slow)}
.csparam fs_set={fs}

vsup_a vdda 0 {vdd}
vrng rng 0 {slow*vddd}

xbias vdda 0 rng vbp ibconv ibmid ibamp ibcmi ibcas vsum bref bref dowtap_bias

* bias ports of the blocks left out, loaded as their blocks load them
xlconv ibconv ibconv vdda vdda sg13_lv_pmos w=2u l=1u ng=1 m=1
xlmid ibmid ibmid vdda vdda sg13_lv_pmos w=2u l=1u ng=1 m=1
xlcas ibcas ibcas vdda vdda sg13_lv_pmos w=2u l=1u ng=1 m=1

* summing nodes with the array's capacitance and no current of their own
xiv vdda 0 sump sumn outp outn vsum rng ibamp ibcmi dowtap_iv
csum_p sump 0 2p
csum_n sumn 0 2p
cload_p outp 0 1p
cload_n outn 0 1p

* lone feedback network for the transresistance
vrt_sum rt_sum 0 0.45
vrt_out rt_out 0 0.6
xrt vdda 0 rt_sum rt_out rng dowtap_rf

.nodeset v(sump)=0.45 v(sumn)=0.45 v(outp)=0.45 v(outn)=0.45

.control
op
rusage
let rt = -0.15/i(vrt_out)
let offset_mv = (v(outp) - v(outn))*1e3
let offset_pct = 100*(v(outp) - v(outn))/rt/(16*0.7*fs_set)
let sum_cm_mv = ((v(sump) + v(sumn))/2 - v(vsum))*1e3
echo "rt_ohm = $&rt"
echo "offset_mv = $&offset_mv"
echo "offset_pct = $&offset_pct"
echo "sum_cm_mv = $&sum_cm_mv"
.endc
.end
