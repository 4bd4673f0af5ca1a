* Synthetic kahto_ota_cmprobe
.subckt kahto_ota_cmprobe vdd vss inp inn outp outn vcm iref trim_sign trim4 trim3 trim2 trim1 trim0 pd cmfb_drive cmfb_load

* reference input and headroom nodes
riref iref vss 100k
vsense sense vss 1.34
vref ref vss 1.36
vtail1 tail1 vss 0.34
vtail2 tail2 vss 0.35

* differential gain, dc gain dm_gain, poles dm_pole1 and dm_pole2
gfirst vss first inp inn {dm_gain / 1e6}
rfirst first vss 1meg
cfirst first vss {1 / (6.283185307 * 1e6 * dm_pole1)}
gsecond vss diff first vss 1m
rsecond diff vss 1k
csecond diff vss {1 / (6.283185307 * 1e3 * dm_pole2)}

* common mode from the load side of the probe, gain cm_gain scaled by cm_swing per volt of Vod
bcontrol control vss v = v(vcm,vss) - {cm_gain} * v(cmfb_load,vss) * (1 + {cm_swing} * v(diff,vss))
gcommon vss common control vss 1m
rcommon common vss 1k
ccommon common vss {1 / (6.283185307 * 1e3 * cm_pole2)}

* outputs
boutp outp vss v = v(common,vss) + 0.5 * v(diff,vss)
boutn outn vss v = v(common,vss) - 0.5 * v(diff,vss)

* sense into the driver side, 1 Mohm with cm_cap shared with the load side
bsense vss cmfb_drive i = 1e-6 * ((v(outp,vss) + v(outn,vss)) / 2 - v(vcm,vss))
rdrive cmfb_drive vss 1meg
cdrive cmfb_drive vss {cm_cap / 2}
cload cmfb_load vss {cm_cap / 2}

.ends kahto_ota_cmprobe
