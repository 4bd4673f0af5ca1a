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
* Extraction renumbers the devices of every drawn cell, so every unit figure is read from a top-level
* replica of the same type and size, as in the ac bench. A replica's gate, drain and bulk sit on ideal
* copies of the real unit's V_GS, V_DS and V_BS, with its source at ground, so it loads no node of the
* amplifier. Its channel noise flows into those sources and never reaches the outputs.

* M1a, M9a and M9b, one half each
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

* M0, one tail unit
egate_m0 replica_m0_g 0 xdut.vbn 0 1
edrain_m0 replica_m0_d 0 xdut.tail 0 1
xreplica_m0 replica_m0_d replica_m0_g 0 0 sky130_fd_pr__nfet_01v8 L=5 W=2 nf=1 ad=0.58 as=0.58
+ pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* M2a and M4a, one unit each
* A PMOS replica also has its source at ground, so its gate and drain sit below ground
* and its bulk above it, exactly as the real unit sees them.
egate_m2a replica_m2a_g 0 xdut.vbp vdd 1
edrain_m2a replica_m2a_d 0 xdut.fold_n vdd 1
ebulk_m2a replica_m2a_b 0 vdd vdd 1
xreplica_m2a replica_m2a_d replica_m2a_g 0 replica_m2a_b sky130_fd_pr__pfet_01v8 L=14 W=2 nf=1 ad=0.58 as=0.58
+ pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
egate_m4a replica_m4a_g 0 xdut.vbp_casc xdut.fold_n 1
edrain_m4a replica_m4a_d 0 outn xdut.fold_n 1
ebulk_m4a replica_m4a_b 0 vdd xdut.fold_n 1
xreplica_m4a replica_m4a_d replica_m4a_g 0 replica_m4a_b sky130_fd_pr__pfet_01v8_lvt L=6 W=48 nf=1 ad=13.92 as=13.92
+ pd=96.58 ps=96.58 nrd=0.006 nrs=0.006 sa=0 sb=0 sd=0 mult=1 m=1

* M3a
egate_m3a replica_m3a_g 0 xdut.vbn_casc xdut.xfold.sink_n 1
edrain_m3a replica_m3a_d 0 outn xdut.xfold.sink_n 1
ebulk_m3a replica_m3a_b 0 0 xdut.xfold.sink_n 1
xreplica_m3a replica_m3a_d replica_m3a_g 0 replica_m3a_b sky130_fd_pr__nfet_01v8 L=3 W=12 nf=1 ad=3.48 as=3.48
+ pd=24.58 ps=24.58 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 mult=1 m=1

* M5a, one unit over its degeneration resistor
esource_m5a replica_m5a_s 0 xdut.xfold.deg5a_1 0 1
egate_m5a replica_m5a_g 0 xdut.cmfb replica_m5a_s 1
edrain_m5a replica_m5a_d 0 xdut.xfold.sink_n replica_m5a_s 1
ebulk_m5a replica_m5a_b 0 0 replica_m5a_s 1
xreplica_m5a replica_m5a_d replica_m5a_g 0 replica_m5a_b sky130_fd_pr__nfet_01v8 L=3.6 W=0.5 nf=1 ad=0.145 as=0.145
+ pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1

* M7a, one DDA tail unit
egate_m7a replica_m7a_g 0 xdut.vbn 0 1
edrain_m7a replica_m7a_d 0 xdut.tail1 0 1
xreplica_m7a replica_m7a_d replica_m7a_g 0 0 sky130_fd_pr__nfet_01v8 L=5 W=2 nf=1 ad=0.58 as=0.58
+ pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* Ib and M11, one Ib unit
egate_ib replica_ib_g 0 xdut.vbp vdd 1
edrain_ib replica_ib_d 0 xdut.ref vdd 1
ebulk_ib replica_ib_b 0 vdd vdd 1
xreplica_ib replica_ib_d replica_ib_g 0 replica_ib_b sky130_fd_pr__pfet_01v8 L=14 W=2 nf=1 ad=0.58 as=0.58
+ pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
egate_m11 replica_m11_g 0 xdut.vbp_casc xdut.ref 1
edrain_m11 replica_m11_d 0 xdut.cmfb xdut.ref 1
ebulk_m11 replica_m11_b 0 vdd xdut.ref 1
xreplica_m11 replica_m11_d replica_m11_g 0 replica_m11_b sky130_fd_pr__pfet_01v8_lvt L=1 W=5.35 nf=1 ad=1.5515 as=1.5515
+ pd=11.28 ps=11.28 nrd=0.0542 nrs=0.0542 sa=0 sb=0 sd=0 mult=1 m=1

* M10, one diode half
* The node between a diode half and its resistor is no port of kahto_cmfb, so this replica keeps
* a copy of R10 under its source and finds that node itself, with gate and drain on a copy of cmfb.
egate_m10 replica_m10_g 0 xdut.cmfb 0 1
xreplica_m10 replica_m10_g replica_m10_g replica_m10_s 0 sky130_fd_pr__nfet_01v8 L=4.04 W=0.5 nf=1 ad=0.145 as=0.145
+ pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
xreplica_r10 0 replica_m10_s 0 sky130_fd_pr__res_high_po_0p35 l=527 mult=1 m=1

* Is and M12, one Is unit
egate_is replica_is_g 0 xdut.vbp vdd 1
edrain_is replica_is_d 0 xdut.sense vdd 1
ebulk_is replica_is_b 0 vdd vdd 1
xreplica_is replica_is_d replica_is_g 0 replica_is_b sky130_fd_pr__pfet_01v8 L=14 W=2 nf=1 ad=0.58 as=0.58
+ pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
egate_m12 replica_m12_g 0 xdut.vbp_casc xdut.sense 1
edrain_m12 replica_m12_d 0 0 xdut.sense 1
ebulk_m12 replica_m12_b 0 vdd xdut.sense 1
xreplica_m12 replica_m12_d replica_m12_g 0 replica_m12_b sky130_fd_pr__pfet_01v8_lvt L=2 W=4.6 nf=1 ad=1.334 as=1.334
+ pd=9.78 ps=9.78 nrd=0.063 nrs=0.063 sa=0 sb=0 sd=0 mult=1 m=1

.control
* KLU gives wrong .noise results, so the default sparse solver is used
option sparse

* gm, drain current and margin over V_DSsat of one unit of each group
op
let m1_gm_ua = @m.xreplica_m1a.msky130_fd_pr__nfet_01v8[gm] * 1e6
let m1_id_na = abs(@m.xreplica_m1a.msky130_fd_pr__nfet_01v8[id]) * 1e9
let m1_margin_mv = (abs(@m.xreplica_m1a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xreplica_m1a.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
print m1_gm_ua m1_id_na m1_margin_mv

let m0_gm_ua = @m.xreplica_m0.msky130_fd_pr__nfet_01v8[gm] * 1e6
let m0_id_na = abs(@m.xreplica_m0.msky130_fd_pr__nfet_01v8[id]) * 1e9
let m0_margin_mv = (abs(@m.xreplica_m0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xreplica_m0.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
print m0_gm_ua m0_id_na m0_margin_mv

let m2_gm_ua = @m.xreplica_m2a.msky130_fd_pr__pfet_01v8[gm] * 1e6
let m2_id_na = abs(@m.xreplica_m2a.msky130_fd_pr__pfet_01v8[id]) * 1e9
let m2_margin_mv = (abs(@m.xreplica_m2a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xreplica_m2a.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
print m2_gm_ua m2_id_na m2_margin_mv

let m4_gm_ua = @m.xreplica_m4a.msky130_fd_pr__pfet_01v8_lvt[gm] * 1e6
let m4_id_na = abs(@m.xreplica_m4a.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e9
let m4_margin_mv = (abs(@m.xreplica_m4a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xreplica_m4a.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
print m4_gm_ua m4_id_na m4_margin_mv

let m3_gm_ua = @m.xreplica_m3a.msky130_fd_pr__nfet_01v8[gm] * 1e6
let m3_id_na = abs(@m.xreplica_m3a.msky130_fd_pr__nfet_01v8[id]) * 1e9
let m3_margin_mv = (abs(@m.xreplica_m3a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xreplica_m3a.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
print m3_gm_ua m3_id_na m3_margin_mv

let m5_gm_ua = @m.xreplica_m5a.msky130_fd_pr__nfet_01v8[gm] * 1e6
let m5_id_na = abs(@m.xreplica_m5a.msky130_fd_pr__nfet_01v8[id]) * 1e9
let m5_margin_mv = (abs(@m.xreplica_m5a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xreplica_m5a.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
print m5_gm_ua m5_id_na m5_margin_mv

let m9a_gm_ua = @m.xreplica_m9a.msky130_fd_pr__nfet_01v8[gm] * 1e6
let m9a_id_na = abs(@m.xreplica_m9a.msky130_fd_pr__nfet_01v8[id]) * 1e9
let m9a_margin_mv = (abs(@m.xreplica_m9a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xreplica_m9a.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
print m9a_gm_ua m9a_id_na m9a_margin_mv

let m9b_gm_ua = @m.xreplica_m9b.msky130_fd_pr__nfet_01v8[gm] * 1e6
let m9b_id_na = abs(@m.xreplica_m9b.msky130_fd_pr__nfet_01v8[id]) * 1e9
let m9b_margin_mv = (abs(@m.xreplica_m9b.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xreplica_m9b.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
print m9b_gm_ua m9b_id_na m9b_margin_mv

let m7_gm_ua = @m.xreplica_m7a.msky130_fd_pr__nfet_01v8[gm] * 1e6
let m7_id_na = abs(@m.xreplica_m7a.msky130_fd_pr__nfet_01v8[id]) * 1e9
let m7_margin_mv = (abs(@m.xreplica_m7a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xreplica_m7a.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
print m7_gm_ua m7_id_na m7_margin_mv

let mib_gm_ua = @m.xreplica_ib.msky130_fd_pr__pfet_01v8[gm] * 1e6
let mib_id_na = abs(@m.xreplica_ib.msky130_fd_pr__pfet_01v8[id]) * 1e9
let mib_margin_mv = (abs(@m.xreplica_ib.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xreplica_ib.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
print mib_gm_ua mib_id_na mib_margin_mv

let m11_gm_ua = @m.xreplica_m11.msky130_fd_pr__pfet_01v8_lvt[gm] * 1e6
let m11_id_na = abs(@m.xreplica_m11.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e9
let m11_margin_mv = (abs(@m.xreplica_m11.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xreplica_m11.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
print m11_gm_ua m11_id_na m11_margin_mv

let m10_gm_ua = @m.xreplica_m10.msky130_fd_pr__nfet_01v8[gm] * 1e6
let m10_id_na = abs(@m.xreplica_m10.msky130_fd_pr__nfet_01v8[id]) * 1e9
let m10_margin_mv = (abs(@m.xreplica_m10.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xreplica_m10.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
print m10_gm_ua m10_id_na m10_margin_mv

let mis_gm_ua = @m.xreplica_is.msky130_fd_pr__pfet_01v8[gm] * 1e6
let mis_id_na = abs(@m.xreplica_is.msky130_fd_pr__pfet_01v8[id]) * 1e9
let mis_margin_mv = (abs(@m.xreplica_is.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xreplica_is.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
print mis_gm_ua mis_id_na mis_margin_mv

let m12_gm_ua = @m.xreplica_m12.msky130_fd_pr__pfet_01v8_lvt[gm] * 1e6
let m12_id_na = abs(@m.xreplica_m12.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e9
let m12_margin_mv = (abs(@m.xreplica_m12.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xreplica_m12.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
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
