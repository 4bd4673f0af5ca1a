* kahto open-loop ac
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

* DC feedback through 1 TH, open above a millihertz; at 1 Hz the inductors are a thousand times the output resistance
lfbp outn inp 1e12
lfbn outp inn 1e12
vinp sigp 0 dc 0 ac 0.5
vinn sign 0 dc 0 ac -0.5
cinp sigp inp 1
cinn sign inn 1

* operating-point replicas
* Extraction renumbers the devices of a drawn cell, so every margin is read from a top-level
* replica of one unit of the same type and size. A replica's gate, drain and bulk sit on ideal
* copies of the real unit's V_GS, V_DS and V_BS, taken from named nets, with its source at
* ground, so it loads no node of the amplifier. Under mismatch samples a replica takes its own draw.

* M1a, M1b and M9a..d, one half each
egate_m1a replica_m1a_g 0 inp xdut.tail 1
edrain_m1a replica_m1a_d 0 xdut.fold_n xdut.tail 1
ebulk_m1a replica_m1a_b 0 0 xdut.tail 1
xreplica_m1a replica_m1a_d replica_m1a_g 0 replica_m1a_b sky130_fd_pr__nfet_01v8 L=3.2 W=10 nf=1 ad=2.9 as=2.9
+ pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
egate_m1b replica_m1b_g 0 inn xdut.tail 1
edrain_m1b replica_m1b_d 0 xdut.fold_p xdut.tail 1
ebulk_m1b replica_m1b_b 0 0 xdut.tail 1
xreplica_m1b replica_m1b_d replica_m1b_g 0 replica_m1b_b sky130_fd_pr__nfet_01v8 L=3.2 W=10 nf=1 ad=2.9 as=2.9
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
egate_m9c replica_m9c_g 0 vcm xdut.tail2 1
edrain_m9c replica_m9c_d 0 xdut.ref xdut.tail2 1
ebulk_m9c replica_m9c_b 0 0 xdut.tail2 1
xreplica_m9c replica_m9c_d replica_m9c_g 0 replica_m9c_b sky130_fd_pr__nfet_01v8 L=3.2 W=10 nf=1 ad=2.9 as=2.9
+ pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
egate_m9d replica_m9d_g 0 outn xdut.tail2 1
edrain_m9d replica_m9d_d 0 xdut.sense xdut.tail2 1
ebulk_m9d replica_m9d_b 0 0 xdut.tail2 1
xreplica_m9d replica_m9d_d replica_m9d_g 0 replica_m9d_b sky130_fd_pr__nfet_01v8 L=3.2 W=10 nf=1 ad=2.9 as=2.9
+ pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1

* M2a, M2b, M4a and M4b, one unit each
* A PMOS replica also has its source at ground, so its gate and drain sit below ground
* and its bulk above it, exactly as the real unit sees them.
egate_m2a replica_m2a_g 0 xdut.vbp vdd 1
edrain_m2a replica_m2a_d 0 xdut.fold_n vdd 1
ebulk_m2a replica_m2a_b 0 vdd vdd 1
xreplica_m2a replica_m2a_d replica_m2a_g 0 replica_m2a_b sky130_fd_pr__pfet_01v8 L=14 W=2 nf=1 ad=0.58 as=0.58
+ pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
egate_m2b replica_m2b_g 0 xdut.vbp vdd 1
edrain_m2b replica_m2b_d 0 xdut.fold_p vdd 1
ebulk_m2b replica_m2b_b 0 vdd vdd 1
xreplica_m2b replica_m2b_d replica_m2b_g 0 replica_m2b_b sky130_fd_pr__pfet_01v8 L=14 W=2 nf=1 ad=0.58 as=0.58
+ pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
egate_m4a replica_m4a_g 0 xdut.vbp_casc xdut.fold_n 1
edrain_m4a replica_m4a_d 0 outn xdut.fold_n 1
ebulk_m4a replica_m4a_b 0 vdd xdut.fold_n 1
xreplica_m4a replica_m4a_d replica_m4a_g 0 replica_m4a_b sky130_fd_pr__pfet_01v8_lvt L=6 W=48 nf=1 ad=13.92 as=13.92
+ pd=96.58 ps=96.58 nrd=0.006 nrs=0.006 sa=0 sb=0 sd=0 mult=1 m=1
egate_m4b replica_m4b_g 0 xdut.vbp_casc xdut.fold_p 1
edrain_m4b replica_m4b_d 0 outp xdut.fold_p 1
ebulk_m4b replica_m4b_b 0 vdd xdut.fold_p 1
xreplica_m4b replica_m4b_d replica_m4b_g 0 replica_m4b_b sky130_fd_pr__pfet_01v8_lvt L=6 W=48 nf=1 ad=13.92 as=13.92
+ pd=96.58 ps=96.58 nrd=0.006 nrs=0.006 sa=0 sb=0 sd=0 mult=1 m=1

* M3a and M3b
egate_m3a replica_m3a_g 0 xdut.vbn_casc xdut.xfold.sink_n 1
edrain_m3a replica_m3a_d 0 outn xdut.xfold.sink_n 1
ebulk_m3a replica_m3a_b 0 0 xdut.xfold.sink_n 1
xreplica_m3a replica_m3a_d replica_m3a_g 0 replica_m3a_b sky130_fd_pr__nfet_01v8 L=3 W=12 nf=1 ad=3.48 as=3.48
+ pd=24.58 ps=24.58 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 mult=1 m=1
egate_m3b replica_m3b_g 0 xdut.vbn_casc xdut.xfold.sink_p 1
edrain_m3b replica_m3b_d 0 outp xdut.xfold.sink_p 1
ebulk_m3b replica_m3b_b 0 0 xdut.xfold.sink_p 1
xreplica_m3b replica_m3b_d replica_m3b_g 0 replica_m3b_b sky130_fd_pr__nfet_01v8 L=3 W=12 nf=1 ad=3.48 as=3.48
+ pd=24.58 ps=24.58 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 mult=1 m=1

* M5a and M5b, one unit each
* Each replica takes its unit's source from the node over that unit's degeneration resistor.
esource_m5a replica_m5a_s 0 xdut.xfold.deg5a_1 0 1
esource_m5b replica_m5b_s 0 xdut.xfold.deg5b_1 0 1
egate_m5a replica_m5a_g 0 xdut.cmfb replica_m5a_s 1
edrain_m5a replica_m5a_d 0 xdut.xfold.sink_n replica_m5a_s 1
ebulk_m5a replica_m5a_b 0 0 replica_m5a_s 1
xreplica_m5a replica_m5a_d replica_m5a_g 0 replica_m5a_b sky130_fd_pr__nfet_01v8 L=3.6 W=0.5 nf=1 ad=0.145 as=0.145
+ pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
egate_m5b replica_m5b_g 0 xdut.cmfb replica_m5b_s 1
edrain_m5b replica_m5b_d 0 xdut.xfold.sink_p replica_m5b_s 1
ebulk_m5b replica_m5b_b 0 0 replica_m5b_s 1
xreplica_m5b replica_m5b_d replica_m5b_g 0 replica_m5b_b sky130_fd_pr__nfet_01v8 L=3.6 W=0.5 nf=1 ad=0.145 as=0.145
+ pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1

* Ib and M11 of kahto_cmfb, one Ib unit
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

.control
set units=degrees
save outp outn inp inn vcm vdd xdut.fold_n xdut.fold_p xdut.tail xdut.sense xdut.ref xdut.tail1 xdut.tail2
+ xdut.vbp xdut.vbp_casc xdut.vbn_casc xdut.cmfb xdut.xfold.sink_n xdut.xfold.sink_p replica_m5a_s replica_m5b_s
op

* headroom from the operating point
* smaller of two is (a + b - |a - b|) / 2, since ngspice has no two-argument min
let drain_low = (v(xdut.sense) + v(xdut.ref) - abs(v(xdut.sense) - v(xdut.ref))) / 2
let tail_high = (v(xdut.tail1) + v(xdut.tail2) + abs(v(xdut.tail1) - v(xdut.tail2))) / 2
let m9_margin_v = drain_low - tail_high
let out_cm_v = (v(outp) + v(outn)) / 2
print m9_margin_v out_cm_v

* device operating points for the post script
* ngspice reports the voltages of a PMOS with the signs of an NMOS: vgs, vds and vdsat
* are positive in saturation, vbs is negative for a reverse-biased bulk, and a device
* reversed by its bias shows a negative vds.
print v(vdd) v(inp) v(inn) v(outp) v(outn) v(vcm)
print v(xdut.fold_n) v(xdut.fold_p) v(xdut.tail) v(xdut.sense) v(xdut.ref) v(xdut.tail1) v(xdut.tail2)
print v(xdut.vbp) v(xdut.vbp_casc) v(xdut.vbn_casc) v(xdut.cmfb) v(xdut.xfold.sink_n) v(xdut.xfold.sink_p)
print v(replica_m5a_s) v(replica_m5b_s)
print @m.xreplica_m1a.msky130_fd_pr__nfet_01v8[vgs] @m.xreplica_m1a.msky130_fd_pr__nfet_01v8[vds] @m.xreplica_m1a.msky130_fd_pr__nfet_01v8[vbs] @m.xreplica_m1a.msky130_fd_pr__nfet_01v8[vdsat]
print @m.xreplica_m1b.msky130_fd_pr__nfet_01v8[vgs] @m.xreplica_m1b.msky130_fd_pr__nfet_01v8[vds] @m.xreplica_m1b.msky130_fd_pr__nfet_01v8[vbs] @m.xreplica_m1b.msky130_fd_pr__nfet_01v8[vdsat]
print @m.xreplica_m2a.msky130_fd_pr__pfet_01v8[vgs] @m.xreplica_m2a.msky130_fd_pr__pfet_01v8[vds] @m.xreplica_m2a.msky130_fd_pr__pfet_01v8[vbs] @m.xreplica_m2a.msky130_fd_pr__pfet_01v8[vdsat]
print @m.xreplica_m2b.msky130_fd_pr__pfet_01v8[vgs] @m.xreplica_m2b.msky130_fd_pr__pfet_01v8[vds] @m.xreplica_m2b.msky130_fd_pr__pfet_01v8[vbs] @m.xreplica_m2b.msky130_fd_pr__pfet_01v8[vdsat]
print @m.xreplica_m3a.msky130_fd_pr__nfet_01v8[vgs] @m.xreplica_m3a.msky130_fd_pr__nfet_01v8[vds] @m.xreplica_m3a.msky130_fd_pr__nfet_01v8[vbs] @m.xreplica_m3a.msky130_fd_pr__nfet_01v8[vdsat]
print @m.xreplica_m3b.msky130_fd_pr__nfet_01v8[vgs] @m.xreplica_m3b.msky130_fd_pr__nfet_01v8[vds] @m.xreplica_m3b.msky130_fd_pr__nfet_01v8[vbs] @m.xreplica_m3b.msky130_fd_pr__nfet_01v8[vdsat]
print @m.xreplica_m4a.msky130_fd_pr__pfet_01v8_lvt[vgs] @m.xreplica_m4a.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xreplica_m4a.msky130_fd_pr__pfet_01v8_lvt[vbs] @m.xreplica_m4a.msky130_fd_pr__pfet_01v8_lvt[vdsat]
print @m.xreplica_m4b.msky130_fd_pr__pfet_01v8_lvt[vgs] @m.xreplica_m4b.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xreplica_m4b.msky130_fd_pr__pfet_01v8_lvt[vbs] @m.xreplica_m4b.msky130_fd_pr__pfet_01v8_lvt[vdsat]
print @m.xreplica_m5a.msky130_fd_pr__nfet_01v8[vgs] @m.xreplica_m5a.msky130_fd_pr__nfet_01v8[vds] @m.xreplica_m5a.msky130_fd_pr__nfet_01v8[vbs] @m.xreplica_m5a.msky130_fd_pr__nfet_01v8[vdsat]
print @m.xreplica_m5b.msky130_fd_pr__nfet_01v8[vgs] @m.xreplica_m5b.msky130_fd_pr__nfet_01v8[vds] @m.xreplica_m5b.msky130_fd_pr__nfet_01v8[vbs] @m.xreplica_m5b.msky130_fd_pr__nfet_01v8[vdsat]
print @m.xreplica_m9a.msky130_fd_pr__nfet_01v8[vgs] @m.xreplica_m9a.msky130_fd_pr__nfet_01v8[vds] @m.xreplica_m9a.msky130_fd_pr__nfet_01v8[vbs] @m.xreplica_m9a.msky130_fd_pr__nfet_01v8[vdsat]
print @m.xreplica_m9b.msky130_fd_pr__nfet_01v8[vgs] @m.xreplica_m9b.msky130_fd_pr__nfet_01v8[vds] @m.xreplica_m9b.msky130_fd_pr__nfet_01v8[vbs] @m.xreplica_m9b.msky130_fd_pr__nfet_01v8[vdsat]
print @m.xreplica_m9c.msky130_fd_pr__nfet_01v8[vgs] @m.xreplica_m9c.msky130_fd_pr__nfet_01v8[vds] @m.xreplica_m9c.msky130_fd_pr__nfet_01v8[vbs] @m.xreplica_m9c.msky130_fd_pr__nfet_01v8[vdsat]
print @m.xreplica_m9d.msky130_fd_pr__nfet_01v8[vgs] @m.xreplica_m9d.msky130_fd_pr__nfet_01v8[vds] @m.xreplica_m9d.msky130_fd_pr__nfet_01v8[vbs] @m.xreplica_m9d.msky130_fd_pr__nfet_01v8[vdsat]
print @m.xreplica_ib.msky130_fd_pr__pfet_01v8[vgs] @m.xreplica_ib.msky130_fd_pr__pfet_01v8[vds] @m.xreplica_ib.msky130_fd_pr__pfet_01v8[vbs] @m.xreplica_ib.msky130_fd_pr__pfet_01v8[vdsat]
print @m.xreplica_m11.msky130_fd_pr__pfet_01v8_lvt[vgs] @m.xreplica_m11.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xreplica_m11.msky130_fd_pr__pfet_01v8_lvt[vbs] @m.xreplica_m11.msky130_fd_pr__pfet_01v8_lvt[vdsat]

* open-loop differential response
ac dec 40 1 1e9
let adiff = (v(outp) - v(outn)) / (v(inp) - v(inn))
meas ac gain_db find vdb(adiff) at=1
meas ac ugf_hz when vdb(adiff)=0 fall=1
meas ac phase_ugf find vp(adiff) when vdb(adiff)=0 fall=1
let ugf_mhz = ugf_hz / 1e6
let pm_deg = 180 + phase_ugf
print gain_db ugf_mhz pm_deg
.endc
.end
