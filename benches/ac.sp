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

* copy one half of M1a, M1b and M9a..d into top-level replicas
* Extraction renumbers the devices of the drawn pair and quad, so their margins are read from
* replicas of the same size. A replica's gate, drain and bulk sit on ideal copies of the real
* device's V_GS, V_DS and V_BS with its source at ground, so it loads no node of the amplifier.
* Under mismatch samples a replica takes its own draw.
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

.control
set units=degrees
save outp outn inp inn vcm vdd xdut.fold_n xdut.fold_p xdut.tail xdut.sense xdut.ref xdut.tail1 xdut.tail2
op

* headroom from the operating point
* smaller of two is (a + b - |a - b|) / 2, since ngspice has no two-argument min
let drain_low = (v(xdut.sense) + v(xdut.ref) - abs(v(xdut.sense) - v(xdut.ref))) / 2
let tail_high = (v(xdut.tail1) + v(xdut.tail2) + abs(v(xdut.tail1) - v(xdut.tail2))) / 2
let m9_margin_v = drain_low - tail_high
let out_cm_v = (v(outp) + v(outn)) / 2
print m9_margin_v out_cm_v

* device operating points for the post script
* ngspice reports vds and vdsat of a PMOS as magnitudes, as for an NMOS,
* and a device reversed by its bias shows a negative vds.
print v(inp) v(inn) v(outp) v(outn) v(vcm)
print v(xdut.fold_n) v(xdut.fold_p) v(xdut.tail) v(xdut.sense) v(xdut.ref) v(xdut.tail1) v(xdut.tail2)
print @m.xdut.xfold.xm2a_1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xfold.xm2a_1.msky130_fd_pr__pfet_01v8[vdsat]
print @m.xdut.xfold.xm2b_1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xfold.xm2b_1.msky130_fd_pr__pfet_01v8[vdsat]
print @m.xdut.xfold.xm3a.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xfold.xm3a.msky130_fd_pr__nfet_01v8[vdsat]
print @m.xdut.xfold.xm3b.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xfold.xm3b.msky130_fd_pr__nfet_01v8[vdsat]
print @m.xdut.xfold.xm4a.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xfold.xm4a.msky130_fd_pr__pfet_01v8_lvt[vdsat]
print @m.xdut.xfold.xm4b.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xfold.xm4b.msky130_fd_pr__pfet_01v8_lvt[vdsat]
print @m.xdut.xfold.xm5a_1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xfold.xm5a_1.msky130_fd_pr__nfet_01v8[vdsat]
print @m.xdut.xfold.xm5b_1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xfold.xm5b_1.msky130_fd_pr__nfet_01v8[vdsat]
print @m.xdut.xcmfb.xmib_1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcmfb.xmib_1.msky130_fd_pr__pfet_01v8[vdsat]
print @m.xdut.xcmfb.xm11.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcmfb.xm11.msky130_fd_pr__pfet_01v8_lvt[vdsat]
print @m.xreplica_m1a.msky130_fd_pr__nfet_01v8[vgs] @m.xreplica_m1a.msky130_fd_pr__nfet_01v8[vds] @m.xreplica_m1a.msky130_fd_pr__nfet_01v8[vbs] @m.xreplica_m1a.msky130_fd_pr__nfet_01v8[vdsat]
print @m.xreplica_m1b.msky130_fd_pr__nfet_01v8[vgs] @m.xreplica_m1b.msky130_fd_pr__nfet_01v8[vds] @m.xreplica_m1b.msky130_fd_pr__nfet_01v8[vbs] @m.xreplica_m1b.msky130_fd_pr__nfet_01v8[vdsat]
print @m.xreplica_m9a.msky130_fd_pr__nfet_01v8[vgs] @m.xreplica_m9a.msky130_fd_pr__nfet_01v8[vds] @m.xreplica_m9a.msky130_fd_pr__nfet_01v8[vbs] @m.xreplica_m9a.msky130_fd_pr__nfet_01v8[vdsat]
print @m.xreplica_m9b.msky130_fd_pr__nfet_01v8[vgs] @m.xreplica_m9b.msky130_fd_pr__nfet_01v8[vds] @m.xreplica_m9b.msky130_fd_pr__nfet_01v8[vbs] @m.xreplica_m9b.msky130_fd_pr__nfet_01v8[vdsat]
print @m.xreplica_m9c.msky130_fd_pr__nfet_01v8[vgs] @m.xreplica_m9c.msky130_fd_pr__nfet_01v8[vds] @m.xreplica_m9c.msky130_fd_pr__nfet_01v8[vbs] @m.xreplica_m9c.msky130_fd_pr__nfet_01v8[vdsat]
print @m.xreplica_m9d.msky130_fd_pr__nfet_01v8[vgs] @m.xreplica_m9d.msky130_fd_pr__nfet_01v8[vds] @m.xreplica_m9d.msky130_fd_pr__nfet_01v8[vbs] @m.xreplica_m9d.msky130_fd_pr__nfet_01v8[vdsat]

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
