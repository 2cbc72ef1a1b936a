bright chip: the photodiode current swept over 0 to 3 FS on the conveyor and one cell, held error and margins

.param slow=0
.param fs={10u/(1+3*slow)}
.csparam fs_set={fs}
.csparam ipd_stop={3.05*fs}
.csparam ipd_3fs={3*fs}
.csparam ipd_step={fs/20}
.csparam ipd_2fs={2*fs}

vsup_a vdda 0 {vdd}
vsup_d vddd 0 {vddd}
vrng rng 0 {slow*vddd}
vhigh high 0 {vddd}
vlow low 0 0

* photodiode on its own clean bias
vpd_bias kpd 0 1.2
rpd kpd iin 100meg
ipd kpd iin 0

xbias vdda 0 rng vbp ibconv ibmid ibamp ibcmi ibcas vsum bref bref dowtap_bias
xconv vdda 0 iin iout ibconv ibmid rg rg dowtap_conv
xdump vdda 0 vddd 0 bus_dump low vbp ibcas dowtap_dump
xlamp ibamp ibamp vdda vdda sg13_lv_pmos w=2u l=1u ng=1 m=1
xlcmi ibcmi ibcmi vdda vdda sg13_lv_pmos w=2u l=1u ng=1 m=1

* the writing cell on the bus
vprobe_bus iout bus 0
xwrite vdda 0 vddd 0 bus q_write high low low low vbp ibcas dowtap_cell

* a copy that holds the written gate voltage with q at vsum and its steer closed
xheld vdda 0 vddd 0 bus_held q_held low high low low vbp ibcas dowtap_cell
ehold xheld.g 0 xwrite.g 0 1
evq q_held 0 vsum 0 1

.save i(vprobe_bus) i(evq) v(bus) v(vsum)
.save @n.xconv.xmpks.nsg13_lv_pmos[vds] @n.xconv.xmpks.nsg13_lv_pmos[vdss]
.save @n.xconv.xmc.nsg13_lv_nmos[vds] @n.xconv.xmc.nsg13_lv_nmos[vdss]
.save @n.xconv.xmsk.nsg13_lv_nmos[vds] @n.xconv.xmsk.nsg13_lv_nmos[vdss]
.save @n.xconv.xmsf.nsg13_lv_nmos[vds] @n.xconv.xmsf.nsg13_lv_nmos[vdss]
.save @n.xwrite.xmj.nsg13_lv_pmos[vds] @n.xwrite.xmj.nsg13_lv_pmos[vdss]
.save @n.xwrite.xmjc.nsg13_lv_pmos[vds] @n.xwrite.xmjc.nsg13_lv_pmos[vdss]
.save @n.xwrite.xmmc.nsg13_lv_nmos[vds] @n.xwrite.xmmc.nsg13_lv_nmos[vdss]
.save @n.xwrite.xmm.nsg13_lv_nmos[vds] @n.xwrite.xmm.nsg13_lv_nmos[vdss]
.save @n.xheld.xmj.nsg13_lv_pmos[vds] @n.xheld.xmj.nsg13_lv_pmos[vdss]
.save @n.xheld.xmjc.nsg13_lv_pmos[vds] @n.xheld.xmjc.nsg13_lv_pmos[vdss]
.save @n.xheld.xmmc.nsg13_lv_nmos[vds] @n.xheld.xmmc.nsg13_lv_nmos[vdss]
.save @n.xheld.xmm.nsg13_lv_nmos[vds] @n.xheld.xmm.nsg13_lv_nmos[vdss]

.control
dc ipd 0 $&ipd_stop $&ipd_step
rusage

* held error against the written current, share of FS
let written = i(vprobe_bus)
let held = -i(evq)
let err = 100*(held - written)/fs_set
let err_abs = abs(err)
let written_ua = written*1e6
meas dc err_0fs_pct find err at=0
meas dc err_1fs_pct find err at=$&fs_set
meas dc err_2fs_pct find err at=$&ipd_2fs
meas dc err_3fs_pct find err at=$&ipd_3fs
meas dc err_max_pct max err_abs from=0 to=$&ipd_2fs
meas dc written_2fs_ua find written_ua at=$&ipd_2fs

* Vds - Vdsat of every stacked device up to 2 FS, in mV
let conv_mpks = 1e3*(abs(@n.xconv.xmpks.nsg13_lv_pmos[vds]) - abs(@n.xconv.xmpks.nsg13_lv_pmos[vdss]))
let conv_mc = 1e3*(abs(@n.xconv.xmc.nsg13_lv_nmos[vds]) - abs(@n.xconv.xmc.nsg13_lv_nmos[vdss]))
let conv_msk = 1e3*(abs(@n.xconv.xmsk.nsg13_lv_nmos[vds]) - abs(@n.xconv.xmsk.nsg13_lv_nmos[vdss]))
let conv_msf = 1e3*(abs(@n.xconv.xmsf.nsg13_lv_nmos[vds]) - abs(@n.xconv.xmsf.nsg13_lv_nmos[vdss]))
let write_mj = 1e3*(abs(@n.xwrite.xmj.nsg13_lv_pmos[vds]) - abs(@n.xwrite.xmj.nsg13_lv_pmos[vdss]))
let write_mjc = 1e3*(abs(@n.xwrite.xmjc.nsg13_lv_pmos[vds]) - abs(@n.xwrite.xmjc.nsg13_lv_pmos[vdss]))
let write_mmc = 1e3*(abs(@n.xwrite.xmmc.nsg13_lv_nmos[vds]) - abs(@n.xwrite.xmmc.nsg13_lv_nmos[vdss]))
let write_mm = 1e3*(abs(@n.xwrite.xmm.nsg13_lv_nmos[vds]) - abs(@n.xwrite.xmm.nsg13_lv_nmos[vdss]))
let held_mj = 1e3*(abs(@n.xheld.xmj.nsg13_lv_pmos[vds]) - abs(@n.xheld.xmj.nsg13_lv_pmos[vdss]))
let held_mjc = 1e3*(abs(@n.xheld.xmjc.nsg13_lv_pmos[vds]) - abs(@n.xheld.xmjc.nsg13_lv_pmos[vdss]))
let held_mmc = 1e3*(abs(@n.xheld.xmmc.nsg13_lv_nmos[vds]) - abs(@n.xheld.xmmc.nsg13_lv_nmos[vdss]))
let held_mm = 1e3*(abs(@n.xheld.xmm.nsg13_lv_nmos[vds]) - abs(@n.xheld.xmm.nsg13_lv_nmos[vdss]))
meas dc margin_conv_mpks_mv min conv_mpks from=0 to=$&ipd_2fs
meas dc margin_conv_mc_mv min conv_mc from=0 to=$&ipd_2fs
meas dc margin_conv_msk_mv min conv_msk from=0 to=$&ipd_2fs
meas dc margin_conv_msf_mv min conv_msf from=0 to=$&ipd_2fs
meas dc margin_write_mj_mv min write_mj from=0 to=$&ipd_2fs
meas dc margin_write_mjc_mv min write_mjc from=0 to=$&ipd_2fs
meas dc margin_write_mmc_mv min write_mmc from=0 to=$&ipd_2fs
meas dc margin_write_mm_mv min write_mm from=0 to=$&ipd_2fs
meas dc margin_held_mj_mv min held_mj from=0 to=$&ipd_2fs
meas dc margin_held_mjc_mv min held_mjc from=0 to=$&ipd_2fs
meas dc margin_held_mmc_mv min held_mmc from=0 to=$&ipd_2fs
meas dc margin_held_mm_mv min held_mm from=0 to=$&ipd_2fs
.endc
.end
