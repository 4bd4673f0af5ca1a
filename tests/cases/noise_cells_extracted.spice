* The cells of bench noise_breakdown
* kahto_bias, extracted by Magic
.subckt kahto_bias vdd vss iref vbn vbp vbn_casc vbp_casc vbn_dac pd pd_b
X0 iref iref vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=5
X1 vss vbn_casc vss vss sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=3
X2 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0 ps=0 w=2 l=5
X3 net_91_82_n27_86 vss vss sky130_fd_pr__res_high_po_0p35 l=24.38
C0 vbn vss 1.2e-15
.ends kahto_bias

* kahto_pair, extracted by Magic
.subckt kahto_pair inp inn fold_n fold_p tail vss
X0 tail inn fold_p vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=3.2
X1 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=11.6 ps=82.32 w=10 l=3.2
X2 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=0 ps=0 w=10 l=3.2
X3 fold_p inn tail vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=3.2
X4 tail inp fold_n vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=3.2
X5 fold_n inp tail vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=3.2
C0 fold_n fold_p 1.63e-15
.ends kahto_pair

* kahto_fold, extracted by Magic
.subckt kahto_fold vdd vss fold_n fold_p outn outp tail cmfb vbn vbp vbn_casc vbp_casc
X0 tail vbn vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=5
X1 vdd vbp fold_n vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=14
X2 fold_p vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=14
X3 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=66.12 ps=468.76 w=2 l=14
X4 fold_n vbp_casc outn vdd sky130_fd_pr__pfet_01v8_lvt ad=13.92 pd=96.58 as=13.92 ps=96.58 w=48 l=6
X5 outn vbn_casc sink_n vss sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=3
X6 sink_n cmfb deg5a_1 vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=3.6
X7 net_87_5_20 deg5a_1 vss sky130_fd_pr__res_high_po_0p35 l=47
X8 net_87_5_20 vss vss sky130_fd_pr__res_high_po_0p35 l=47
X9 vss vss vss sky130_fd_pr__res_high_po_0p35 l=47
C0 sink_n vss 2.1e-15
.ends kahto_fold

* kahto_cmfb_quad, extracted by Magic
.subckt kahto_cmfb_quad outp outn vcm sense ref tail1 tail2 vss
X0 sense outp tail1 vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=3.2
X1 tail1 vcm ref vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=3.2
X2 ref vcm tail2 vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=3.2
X3 tail2 outn sense vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=3.2
X4 sense outn tail2 vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=3.2
X5 tail2 vcm ref vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=3.2
X6 ref vcm tail1 vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=3.2
X7 tail1 outp sense vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=3.2
X8 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=0 ps=0 w=10 l=3.2
X9 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=0 ps=0 w=10 l=3.2
.ends kahto_cmfb_quad

* kahto_trim, extracted by Magic
.subckt kahto_trim vdd vss fold_n fold_p ref trim_sign trim4 trim3 trim2 trim1 trim0 vbn_dac vbn_casc pd_b
X0 net_12_4_n3 vbn_dac vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=5
X1 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0 ps=0 w=2 l=5
.ends kahto_trim

* kahto_cmfb, extracted by Magic
.subckt kahto_cmfb vdd vss sense ref cmfb tail1 tail2 vbn vbp vbp_casc vbn_casc pd
X0 tail1 vbn vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=5
X1 vdd vbp ref vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=14
X2 sense vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=14
X3 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0 pd=0 as=0 ps=0 w=2 l=14
X4 cmfb vbp_casc ref vdd sky130_fd_pr__pfet_01v8_lvt ad=1.5515 pd=11.28 as=1.5515 ps=11.28 w=5.35 l=1
X5 vss vbp_casc sense vdd sky130_fd_pr__pfet_01v8_lvt ad=1.334 pd=9.78 as=1.334 ps=9.78 w=4.6 l=2
X6 net_43_07_n31_22 cmfb cmfb vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=4.04
X7 net_43_07_n31_22 net_85_82_n143_36 vss sky130_fd_pr__res_high_po_0p35 l=52.7
X8 vss pd cmfb vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
.ends kahto_cmfb
