supply rejection of the write-time currents: 1 V on vdda, J of one cell, the mid-scale current and iin at 1 MHz

.param slow=0
.param fs={10u/(1+3*slow)}

vsup_a vdda 0 dc {vdd} ac 1
vsup_d vddd 0 {vddd}
vrng rng 0 {slow*vddd}

* photodiode at mid-scale on its own clean bias
vpd_bias kpd 0 1.2
cpd kpd iin 1p
rpd kpd iin 100meg
ipd kpd iin {fs}

xbias vdda 0 rng vbp ibconv ibmid ibamp ibcmi ibcas vsum bref bref dowtap_bias
xconv vdda 0 iin bus ibconv ibmid rg rg dowtap_conv

* the bus held at vsum, as the write amplifier holds it, through a probe
vbus bus_held 0 0.45
vprobe_bus bus bus_held 0

* one cell's current source with its drain at vsum
xmj q vbp vdda vdda sg13_lv_pmos w=8u l=1u ng=1 m=1
vprobe_j q 0 0.45

* the other bias ports loaded as their blocks load them
xlamp ibamp ibamp vdda vdda sg13_lv_pmos w=2u l=1u ng=1 m=1
xlcmi ibcmi ibcmi vdda vdda sg13_lv_pmos w=2u l=1u ng=1 m=1
xlwamp ibcas ibcas vdda vdda sg13_lv_pmos w=2u l=1u ng=1 m=1

.control
op
print v(vsum) i(vprobe_j) i(vprobe_bus) v(iin)
ac lin 1 1meg 1meg
let j_us = abs(i(vprobe_j))*1e6
let mid_us = abs(i(vprobe_bus))*1e6
let iin_mv = abs(v(iin))*1e3
let vsum_mv = abs(v(vsum))*1e3
echo "j_us = $&j_us"
echo "mid_us = $&mid_us"
echo "iin_mv_per_v = $&iin_mv"
echo "vsum_mv_per_v = $&vsum_mv"
rusage
.endc
.end
