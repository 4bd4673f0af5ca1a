* Synthetic kahto_ota_vbpprobe
.subckt kahto_ota_vbpprobe vdd vss inp inn outp outn vcm iref trim_sign trim4 trim3 trim2 trim1 trim0 pd vbp_drive vbp_load boost_en boost_gate

* pins the deck drives, and the NOR output that holds the switch gate low
riref iref vss 100k
routp outp vss 1meg
routn outn vss 1meg
rnor boost_en vss 1k
vcasc vbp_casc vss 0.8

* second pole loop_pole2 between the gate line and the transconductor
gmid vss mid vbp_load vss 1m
rmid mid vss 1k
cmid mid vss {1 / (6.283185307 * 1e3 * loop_pole2)}

* dc loop gain loop_gain with the switch gate low and boost_gain with it at vdd
bloop vbp_drive vss i = v(mid,vss) * ({loop_gain} + ({boost_gain} * (1 + {boost_load}) - {loop_gain}) * v(boost_gate,vss) / {vdd}) / 1e6

* driver side of 1 Mohm, lowered by boost_load times with the switch gate at vdd; loop_cap shared with the gate line
rdrive vbp_drive vss 1meg
bboost vbp_drive vss i = v(vbp_drive,vss) * {boost_load} * 1e-6 * v(boost_gate,vss) / {vdd}
cdrive vbp_drive vss {loop_cap / 2}
cload vbp_load vss {loop_cap / 2}

xbias vss vbp_casc synthetic_bias
.ends kahto_ota_vbpprobe

* Loop devices as stand-ins on fixed drains, each with V_GS 0.6 V and V_DSsat 0.1 V
.subckt synthetic_bias vss vbp_casc
vgate gate vss 0.6
vdiode pd_mid vss {diode_vds}
vcascode casc_drain vss {casc_vds}
vsink vbp_sink vss {sink_vds}
vsink_casc sink_casc_drain vss {sink_casc_vds}
vboost boost vss {boost_vds}
vswitch switch_drain vss 0.05
xmp_diode_1 pd_mid gate vss vss sky130_fd_pr__pfet_01v8
xmp_casc casc_drain gate vss vss sky130_fd_pr__pfet_01v8_lvt
xmp_sink_1 vbp_sink gate vss vss sky130_fd_pr__nfet_01v8
xmp_sink_casc sink_casc_drain gate vss vss sky130_fd_pr__nfet_01v8_lvt
xmboost_1 boost gate vss vss sky130_fd_pr__nfet_01v8
xmboost_switch switch_drain gate vss vss sky130_fd_pr__nfet_01v8
.ends synthetic_bias

* Kit names around a level 1 device, which reports V_DS and V_DSsat as the kit's PMOS does
.model stand_in nmos level=1 vto=0.5 kp=1e-4 lambda=0.01
.subckt sky130_fd_pr__pfet_01v8 d g s b
msky130_fd_pr__pfet_01v8 d g s b stand_in
.ends sky130_fd_pr__pfet_01v8
.subckt sky130_fd_pr__pfet_01v8_lvt d g s b
msky130_fd_pr__pfet_01v8_lvt d g s b stand_in
.ends sky130_fd_pr__pfet_01v8_lvt
.subckt sky130_fd_pr__nfet_01v8 d g s b
msky130_fd_pr__nfet_01v8 d g s b stand_in
.ends sky130_fd_pr__nfet_01v8
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b
msky130_fd_pr__nfet_01v8_lvt d g s b stand_in
.ends sky130_fd_pr__nfet_01v8_lvt
