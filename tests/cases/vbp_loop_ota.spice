* Synthetic kahto_ota_vbpprobe
.subckt kahto_ota_vbpprobe vdd vss inp inn outp outn vcm iref trim_sign trim4 trim3 trim2 trim1 trim0 pd vbp_drive vbp_load boost_en boost_gate

* pins the deck drives, and the NOR output that holds the switch gate low
riref iref vss 100k
routp outp vss 1meg
routn outn vss 1meg
rnor boost_en vss 1k

* bias lines that the replicas copy, and the gate line level
vcasc vbp_casc vss {vbp_casc_v}
vvbn vbn vss {vbn_v}
vlevel level vss {vbp_v}

* second pole loop_pole2 between the gate line and the transconductor
gmid vss mid vbp_load level 1m
rmid mid vss 1k
cmid mid vss {1 / (6.283185307 * 1e3 * loop_pole2)}

* dc loop gain loop_gain with the switch gate low and boost_gain with it at vdd
* The loop works around level, so the gate line sits at vbp_v at DC.
bloop vbp_drive level i = v(mid,vss) * ({loop_gain} + ({boost_gain} * (1 + {boost_load}) - {loop_gain}) * v(boost_gate,vss) / {vdd}) / 1e6

* driver side of 1 Mohm, lowered by boost_load times with the switch gate at vdd; loop_cap shared with the gate line
rdrive vbp_drive level 1meg
bboost vbp_drive level i = v(vbp_drive,level) * {boost_load} * 1e-6 * v(boost_gate,vss) / {vdd}
cdrive vbp_drive vss {loop_cap / 2}
cload vbp_load vss {loop_cap / 2}

xbias vss synthetic_bias
.ends kahto_ota_vbpprobe

* Inner nets of the bias that the replicas copy
.subckt synthetic_bias vss
vpd_mid pd_mid vss {pd_mid_v}
vsink vbp_sink vss {vbp_sink_v}
vboost boost vss {boost_v}
.ends synthetic_bias

* Kit names around level 1 devices at the default W/L of one
* The kit reports the voltages of a PMOS, V_DSsat too, with the signs of an NMOS, while level 1
* gives V_DSsat its own sign, so each PMOS stand-in is an NMOS on the mirrored voltages.
.model stand_in nmos level=1 vto=0.5 kp=1e-4 lambda=0.01
.model stand_in_lvt nmos level=1 vto=0.2 kp=1e-4 lambda=0.01
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
edrain mirrored_d s s d 1
egate mirrored_g s s g 1
ebulk mirrored_b s s b 1
msky130_fd_pr__pfet_01v8 mirrored_d mirrored_g s mirrored_b stand_in
.ends sky130_fd_pr__pfet_01v8
.subckt sky130_fd_pr__pfet_01v8_lvt d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
edrain mirrored_d s s d 1
egate mirrored_g s s g 1
ebulk mirrored_b s s b 1
msky130_fd_pr__pfet_01v8_lvt mirrored_d mirrored_g s mirrored_b stand_in_lvt
.ends sky130_fd_pr__pfet_01v8_lvt
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
msky130_fd_pr__nfet_01v8 d g s b stand_in
.ends sky130_fd_pr__nfet_01v8
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
msky130_fd_pr__nfet_01v8_lvt d g s b stand_in_lvt
.ends sky130_fd_pr__nfet_01v8_lvt
