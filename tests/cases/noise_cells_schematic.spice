* The cells of bench noise_breakdown
* kahto_bias
.subckt kahto_bias vdd vss iref vbn vbp vbn_casc vbp_casc vbn_dac pd pd_b
XMref_1 iref iref vss vss sky130_fd_pr__nfet_01v8 l=5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XRnc nc_1 vss vss sky130_fd_pr__res_high_po_0p35 l=243.8 mult=1 m=1
.ends kahto_bias

* kahto_pair
.subckt kahto_pair inp inn fold_n fold_p tail vss
XM1a_1 fold_n inp tail vss sky130_fd_pr__nfet_01v8 l=3.2 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XMD1 vss vss vss vss sky130_fd_pr__nfet_01v8 l=3.2 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
.ends kahto_pair

* kahto_fold
.subckt kahto_fold vdd vss fold_n fold_p outn outp tail cmfb vbn vbp vbn_casc vbp_casc
XM5a_1 sink_n cmfb deg5a_1 vss sky130_fd_pr__nfet_01v8 l=3.6 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
XR5a_1 vss deg5a_1 vss sky130_fd_pr__res_high_po_0p35 l=470 mult=1 m=1
Cw_cmfb cmfb vss 5f m=1
.ends kahto_fold

* kahto_cmfb_quad
.subckt kahto_cmfb_quad outp outn vcm sense ref tail1 tail2 vss
XM9a_1 sense outp tail1 vss sky130_fd_pr__nfet_01v8 l=3.2 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
.ends kahto_cmfb_quad

* kahto_trim
.subckt kahto_trim vdd vss fold_n fold_p ref trim_sign trim4 trim3 trim2 trim1 trim0 vbn_dac vbn_casc pd_b
XMdn0_p dac_p vbn_dac vss vss sky130_fd_pr__nfet_01v8 l=5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
.ends kahto_trim

* kahto_cmfb
.subckt kahto_cmfb vdd vss sense ref cmfb tail1 tail2 vbn vbp vbp_casc vbn_casc pd
XM10_1 cmfb cmfb deg10_1 vss sky130_fd_pr__nfet_01v8 l=4.04 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
XR10_1 vss deg10_1 vss sky130_fd_pr__res_high_po_0p35 l=527 mult=1 m=1
XMIb_1 ref vbp vdd vdd sky130_fd_pr__pfet_01v8 l=14 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMIs_1 sense vbp vdd vdd sky130_fd_pr__pfet_01v8 l=14 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMcmfb_park cmfb pd vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
.ends kahto_cmfb
