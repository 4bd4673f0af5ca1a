* kahto noise contributions by device
.include $ROOT/src/kahto_ota.spice

* supply, reference and trim pins at code zero
vsupply vdd 0 {vdd}
vref vcm_src 0 0.9
rvcm vcm_src vcm 1k
iref vdd iref 1u
vtrim trim_low 0 0
rsign trim_low trim_sign 1k
rt4 trim_low trim4 1k
rt3 trim_low trim3 1k
rt2 trim_low trim2 1k
rt1 trim_low trim1 1k
rt0 trim_low trim0 1k
rpd trim_low pd 1k

xdut vdd 0 inp inn outp outn vcm iref trim_sign trim4 trim3 trim2 trim1 trim0 pd kahto_ota

* next stage
cloadp outp 0 1p
cloadn outn 0 1p

* DC feedback through 1 TH, signal on inp only
lfbp outn inp 1e12
lfbn outp inn 1e12
vinp sigp 0 dc 0 ac 1
vinn sign 0 dc 0
cinp sigp inp 1
cinn sign inn 1

* operating-point replicas
* Extraction renumbers the devices of the drawn pair and quad, so their unit figures are read from
* top-level replicas of the same type and size, as in the ac bench. A replica's gate, drain and bulk
* sit on ideal copies of the real unit's V_GS, V_DS and V_BS, with its source at ground, so it loads
* no node of the amplifier. Its channel noise flows into those sources and never reaches the outputs.
egate_m1a replica_m1a_g 0 inp xdut.tail 1
edrain_m1a replica_m1a_d 0 xdut.fold_n xdut.tail 1
ebulk_m1a replica_m1a_b 0 0 xdut.tail 1
xreplica_m1a replica_m1a_d replica_m1a_g 0 replica_m1a_b sky130_fd_pr__nfet_01v8 L=3.2 W=10 nf=1 ad=2.9 as=2.9
+ pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
egate_m9a replica_m9a_g 0 outp xdut.tail1 1
edrain_m9a replica_m9a_d 0 xdut.sense xdut.tail1 1
ebulk_m9a replica_m9a_b 0 0 xdut.tail1 1
xreplica_m9a replica_m9a_d replica_m9a_g 0 replica_m9a_b sky130_fd_pr__nfet_01v8 L=3.2 W=10 nf=1 ad=2.9 as=2.9
+ pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
egate_m9b replica_m9b_g 0 vcm xdut.tail1 1
edrain_m9b replica_m9b_d 0 xdut.ref xdut.tail1 1
ebulk_m9b replica_m9b_b 0 0 xdut.tail1 1
xreplica_m9b replica_m9b_d replica_m9b_g 0 replica_m9b_b sky130_fd_pr__nfet_01v8 L=3.2 W=10 nf=1 ad=2.9 as=2.9
+ pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1

.control
* KLU gives wrong .noise results, so the default sparse solver is used
option sparse

* gm, drain current and margin over V_DSsat of one unit of each group
op
let m1_gm_ua = @m.xreplica_m1a.msky130_fd_pr__nfet_01v8[gm] * 1e6
let m1_id_na = abs(@m.xreplica_m1a.msky130_fd_pr__nfet_01v8[id]) * 1e9
let m1_margin_mv = (abs(@m.xreplica_m1a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xreplica_m1a.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
print m1_gm_ua m1_id_na m1_margin_mv

let m0_gm_ua = @m.xdut.xfold.xm0_1.msky130_fd_pr__nfet_01v8[gm] * 1e6
let m0_id_na = abs(@m.xdut.xfold.xm0_1.msky130_fd_pr__nfet_01v8[id]) * 1e9
let m0_margin_mv = (abs(@m.xdut.xfold.xm0_1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xfold.xm0_1.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
print m0_gm_ua m0_id_na m0_margin_mv

let m2_gm_ua = @m.xdut.xfold.xm2a_1.msky130_fd_pr__pfet_01v8[gm] * 1e6
let m2_id_na = abs(@m.xdut.xfold.xm2a_1.msky130_fd_pr__pfet_01v8[id]) * 1e9
let m2_margin_mv = (abs(@m.xdut.xfold.xm2a_1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xfold.xm2a_1.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
print m2_gm_ua m2_id_na m2_margin_mv

let m4_gm_ua = @m.xdut.xfold.xm4a.msky130_fd_pr__pfet_01v8_lvt[gm] * 1e6
let m4_id_na = abs(@m.xdut.xfold.xm4a.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e9
let m4_margin_mv = (abs(@m.xdut.xfold.xm4a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xfold.xm4a.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
print m4_gm_ua m4_id_na m4_margin_mv

let m3_gm_ua = @m.xdut.xfold.xm3a.msky130_fd_pr__nfet_01v8[gm] * 1e6
let m3_id_na = abs(@m.xdut.xfold.xm3a.msky130_fd_pr__nfet_01v8[id]) * 1e9
let m3_margin_mv = (abs(@m.xdut.xfold.xm3a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xfold.xm3a.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
print m3_gm_ua m3_id_na m3_margin_mv

let m5_gm_ua = @m.xdut.xfold.xm5a_1.msky130_fd_pr__nfet_01v8[gm] * 1e6
let m5_id_na = abs(@m.xdut.xfold.xm5a_1.msky130_fd_pr__nfet_01v8[id]) * 1e9
let m5_margin_mv = (abs(@m.xdut.xfold.xm5a_1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xfold.xm5a_1.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
print m5_gm_ua m5_id_na m5_margin_mv

let m9a_gm_ua = @m.xreplica_m9a.msky130_fd_pr__nfet_01v8[gm] * 1e6
let m9a_id_na = abs(@m.xreplica_m9a.msky130_fd_pr__nfet_01v8[id]) * 1e9
let m9a_margin_mv = (abs(@m.xreplica_m9a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xreplica_m9a.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
print m9a_gm_ua m9a_id_na m9a_margin_mv

let m9b_gm_ua = @m.xreplica_m9b.msky130_fd_pr__nfet_01v8[gm] * 1e6
let m9b_id_na = abs(@m.xreplica_m9b.msky130_fd_pr__nfet_01v8[id]) * 1e9
let m9b_margin_mv = (abs(@m.xreplica_m9b.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xreplica_m9b.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
print m9b_gm_ua m9b_id_na m9b_margin_mv

let m7_gm_ua = @m.xdut.xcmfb.xm7a_1.msky130_fd_pr__nfet_01v8[gm] * 1e6
let m7_id_na = abs(@m.xdut.xcmfb.xm7a_1.msky130_fd_pr__nfet_01v8[id]) * 1e9
let m7_margin_mv = (abs(@m.xdut.xcmfb.xm7a_1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcmfb.xm7a_1.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
print m7_gm_ua m7_id_na m7_margin_mv

let mib_gm_ua = @m.xdut.xcmfb.xmib_1.msky130_fd_pr__pfet_01v8[gm] * 1e6
let mib_id_na = abs(@m.xdut.xcmfb.xmib_1.msky130_fd_pr__pfet_01v8[id]) * 1e9
let mib_margin_mv = (abs(@m.xdut.xcmfb.xmib_1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcmfb.xmib_1.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
print mib_gm_ua mib_id_na mib_margin_mv

let m11_gm_ua = @m.xdut.xcmfb.xm11.msky130_fd_pr__pfet_01v8_lvt[gm] * 1e6
let m11_id_na = abs(@m.xdut.xcmfb.xm11.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e9
let m11_margin_mv = (abs(@m.xdut.xcmfb.xm11.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcmfb.xm11.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
print m11_gm_ua m11_id_na m11_margin_mv

let m10_gm_ua = @m.xdut.xcmfb.xm10_1.msky130_fd_pr__nfet_01v8[gm] * 1e6
let m10_id_na = abs(@m.xdut.xcmfb.xm10_1.msky130_fd_pr__nfet_01v8[id]) * 1e9
let m10_margin_mv = (abs(@m.xdut.xcmfb.xm10_1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcmfb.xm10_1.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
print m10_gm_ua m10_id_na m10_margin_mv

let mis_gm_ua = @m.xdut.xcmfb.xmis_1.msky130_fd_pr__pfet_01v8[gm] * 1e6
let mis_id_na = abs(@m.xdut.xcmfb.xmis_1.msky130_fd_pr__pfet_01v8[id]) * 1e9
let mis_margin_mv = (abs(@m.xdut.xcmfb.xmis_1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcmfb.xmis_1.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
print mis_gm_ua mis_id_na mis_margin_mv

let m12_gm_ua = @m.xdut.xcmfb.xm12.msky130_fd_pr__pfet_01v8_lvt[gm] * 1e6
let m12_id_na = abs(@m.xdut.xcmfb.xm12.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e9
let m12_margin_mv = (abs(@m.xdut.xcmfb.xm12.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcmfb.xm12.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
print m12_gm_ua m12_id_na m12_margin_mv

* output noise of every device source at 100 kHz, for scripts/noise_breakdown.py
noise v(outp, outn) vinp lin 1 100k 100k 1
setplot noise1
let vn_nv = inoise_spectrum * 1e9
let gain = onoise_spectrum / inoise_spectrum
print vn_nv gain
print all > noise_contributions.txt
.endc
.end
