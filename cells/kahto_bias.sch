v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kahto_bias: typed out by cells/table_to_schematic.py from cells/tables/kahto_bias.tbl} 0 -300 0 0 0.25 0.25 {}
C {iopin.sym} -400 40 0 0 {name=p1 lab=vdd sim_pinnumber=1}
C {iopin.sym} -400 80 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {iopin.sym} -400 120 0 0 {name=p3 lab=iref sim_pinnumber=3}
C {iopin.sym} -400 160 0 0 {name=p4 lab=vbn sim_pinnumber=4}
C {iopin.sym} -400 200 0 0 {name=p5 lab=vbp sim_pinnumber=5}
C {iopin.sym} -400 240 0 0 {name=p6 lab=vbn_casc sim_pinnumber=6}
C {iopin.sym} -400 280 0 0 {name=p7 lab=vbp_casc sim_pinnumber=7}
C {iopin.sym} -400 320 0 0 {name=p8 lab=vbn_dac sim_pinnumber=8}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mref_1 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {bias unit W 2 L 5 (10 um2): 100 nA each from the 1 uA reference, same device as every mirror and DAC unit} 120 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=Mref_2 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 920 -30 0 0 {name=l5 sig_type=std_logic lab=iref}
C {lab_pin.sym} 880 0 0 0 {name=l6 sig_type=std_logic lab=iref}
C {lab_pin.sym} 920 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {bias unit, same as Mref_1} 1020 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=Mref_3 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1820 -30 0 0 {name=l9 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1780 0 0 0 {name=l10 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1820 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {bias unit, same as Mref_1} 1920 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=Mref_4 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2720 -30 0 0 {name=l13 sig_type=std_logic lab=iref}
C {lab_pin.sym} 2680 0 0 0 {name=l14 sig_type=std_logic lab=iref}
C {lab_pin.sym} 2720 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {bias unit, same as Mref_1} 2820 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=Mref_5 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 20 190 0 0 {name=l17 sig_type=std_logic lab=iref}
C {lab_pin.sym} -20 220 0 0 {name=l18 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 250 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 220 0 0 {name=l20 sig_type=std_logic lab=vss}
T {bias unit, same as Mref_1} 120 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 220 0 0 {name=Mref_6 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 920 190 0 0 {name=l21 sig_type=std_logic lab=iref}
C {lab_pin.sym} 880 220 0 0 {name=l22 sig_type=std_logic lab=iref}
C {lab_pin.sym} 920 250 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 220 0 0 {name=l24 sig_type=std_logic lab=vss}
T {bias unit, same as Mref_1} 1020 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 220 0 0 {name=Mref_7 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1820 190 0 0 {name=l25 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1780 220 0 0 {name=l26 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1820 250 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 220 0 0 {name=l28 sig_type=std_logic lab=vss}
T {bias unit, same as Mref_1} 1920 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 220 0 0 {name=Mref_8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2720 190 0 0 {name=l29 sig_type=std_logic lab=iref}
C {lab_pin.sym} 2680 220 0 0 {name=l30 sig_type=std_logic lab=iref}
C {lab_pin.sym} 2720 250 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 220 0 0 {name=l32 sig_type=std_logic lab=vss}
T {bias unit, same as Mref_1} 2820 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=Mref_9 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 20 410 0 0 {name=l33 sig_type=std_logic lab=iref}
C {lab_pin.sym} -20 440 0 0 {name=l34 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 470 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 440 0 0 {name=l36 sig_type=std_logic lab=vss}
T {bias unit, same as Mref_1} 120 420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 440 0 0 {name=Mref_10 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 920 410 0 0 {name=l37 sig_type=std_logic lab=iref}
C {lab_pin.sym} 880 440 0 0 {name=l38 sig_type=std_logic lab=iref}
C {lab_pin.sym} 920 470 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 440 0 0 {name=l40 sig_type=std_logic lab=vss}
T {bias unit, same as Mref_1} 1020 420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 440 0 0 {name=Mfilt W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1820 410 0 0 {name=l41 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1780 440 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 470 0 0 {name=l43 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1820 440 0 0 {name=l44 sig_type=std_logic lab=vss}
T {always-on channel of about 100 kohm with the mirror gates filters pin noise and keeps vbn off the pin} 1920 420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 440 0 0 {name=Mp_diode_1 W=2 L=14 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2720 410 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 440 0 0 {name=l46 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2720 470 0 0 {name=l47 sig_type=std_logic lab=pd_mid}
C {lab_pin.sym} 2720 440 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {M2 unit as the vbp diode at 190 nA, so every source unit copies it; three units and six sinks cut the vbp share of the common-mode sigma by three} 2820 420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=Mp_diode_2 W=2 L=14 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 20 630 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 660 0 0 {name=l50 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 690 0 0 {name=l51 sig_type=std_logic lab=pd_mid}
C {lab_pin.sym} 20 660 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {vbp diode unit, same as Mp_diode_1} 120 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 660 0 0 {name=Mp_diode_3 W=2 L=14 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 920 630 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 660 0 0 {name=l54 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 920 690 0 0 {name=l55 sig_type=std_logic lab=pd_mid}
C {lab_pin.sym} 920 660 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {vbp diode unit, same as Mp_diode_1} 1020 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 660 0 0 {name=Mp_casc W=27 L=6 nf=1 ad=7.83 as=7.83 pd=54.58 ps=54.58 nrd=0.0107 nrs=0.0107 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 1820 630 0 0 {name=l57 sig_type=std_logic lab=pd_mid}
C {lab_pin.sym} 1780 660 0 0 {name=l58 sig_type=std_logic lab=vbp_casc}
C {lab_pin.sym} 1820 690 0 0 {name=l59 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1820 660 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {lvt cascode at the current density of M4 (576 nA at W/L 4.5), so the diode units sit at the V_SD of M2} 1920 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 660 0 0 {name=Mp_sink_1 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2720 630 0 0 {name=l61 sig_type=std_logic lab=vbp_sink}
C {lab_pin.sym} 2680 660 0 0 {name=l62 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2720 690 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 660 0 0 {name=l64 sig_type=std_logic lab=vss}
T {bias unit, 100 nA into the vbp diode} 2820 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=Mp_sink_2 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 20 850 0 0 {name=l65 sig_type=std_logic lab=vbp_sink}
C {lab_pin.sym} -20 880 0 0 {name=l66 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 910 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 880 0 0 {name=l68 sig_type=std_logic lab=vss}
T {bias unit, same as Mp_sink_1} 120 860 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 880 0 0 {name=Mp_sink_3 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 920 850 0 0 {name=l69 sig_type=std_logic lab=vbp_sink}
C {lab_pin.sym} 880 880 0 0 {name=l70 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 920 910 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 880 0 0 {name=l72 sig_type=std_logic lab=vss}
T {bias unit, same as Mp_sink_1} 1020 860 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 880 0 0 {name=Mp_sink_4 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1820 850 0 0 {name=l73 sig_type=std_logic lab=vbp_sink}
C {lab_pin.sym} 1780 880 0 0 {name=l74 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1820 910 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 880 0 0 {name=l76 sig_type=std_logic lab=vss}
T {bias unit, same as Mp_sink_1} 1920 860 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 880 0 0 {name=Mp_sink_5 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2720 850 0 0 {name=l77 sig_type=std_logic lab=vbp_sink}
C {lab_pin.sym} 2680 880 0 0 {name=l78 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2720 910 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 880 0 0 {name=l80 sig_type=std_logic lab=vss}
T {bias unit, same as Mp_sink_1} 2820 860 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=Mp_sink_6 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 20 1070 0 0 {name=l81 sig_type=std_logic lab=vbp_sink}
C {lab_pin.sym} -20 1100 0 0 {name=l82 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 1130 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1100 0 0 {name=l84 sig_type=std_logic lab=vss}
T {bias unit, same as Mp_sink_1} 120 1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1100 0 0 {name=Mp_sink_casc W=40 L=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.0072 nrs=0.0072 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 920 1070 0 0 {name=l85 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 880 1100 0 0 {name=l86 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 920 1130 0 0 {name=l87 sig_type=std_logic lab=vbp_sink}
C {lab_pin.sym} 920 1100 0 0 {name=l88 sig_type=std_logic lab=vss}
T {wide lvt cascode on vbn: its VGS at 600 nA sits near 0.18 V below that of a bias unit, so the sinks keep their V_DS whatever vdd does} 1020 1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1100 0 0 {name=Mpl_source W=2 L=14 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1820 1070 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 1100 0 0 {name=l90 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1820 1130 0 0 {name=l91 sig_type=std_logic lab=pc_level}
C {lab_pin.sym} 1820 1100 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {M2 unit replica, 190 nA at exactly the V_SD that M2 gets} 1920 1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 1100 0 0 {name=Mpl_follower W=48 L=2 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0.006 nrs=0.006 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2720 1070 0 0 {name=l93 sig_type=std_logic lab=pc_level}
C {lab_pin.sym} 2680 1100 0 0 {name=l94 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2720 1130 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 1100 0 0 {name=l96 sig_type=std_logic lab=pc_level}
T {follower on vbp in weak inversion at about 90 nA: its VSG sits below that of the vbp diode by V_DSsat2 plus about 0.15 V, which sets pc_level; body on its source so both thresholds track} 2820 1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1320 0 0 {name=Mpc_diode W=4.5 L=6 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 nrd=0.0644 nrs=0.0644 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 20 1290 0 0 {name=l97 sig_type=std_logic lab=pc_level}
C {lab_pin.sym} -20 1320 0 0 {name=l98 sig_type=std_logic lab=vbp_casc}
C {lab_pin.sym} 20 1350 0 0 {name=l99 sig_type=std_logic lab=vbp_casc}
C {lab_pin.sym} 20 1320 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {lvt diode at the current density of M4 (100 nA at W/L 0.75), so M4 puts the folding nodes at pc_level} 120 1300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1320 0 0 {name=Mpc_sink W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 920 1290 0 0 {name=l101 sig_type=std_logic lab=vbp_casc}
C {lab_pin.sym} 880 1320 0 0 {name=l102 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 920 1350 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1320 0 0 {name=l104 sig_type=std_logic lab=vss}
T {bias unit, 100 nA into the vbp_casc diode} 1020 1300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1320 0 0 {name=Mnc_1 W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1820 1290 0 0 {name=l105 sig_type=std_logic lab=vbn_casc}
C {lab_pin.sym} 1780 1320 0 0 {name=l106 sig_type=std_logic lab=vbn_casc}
C {lab_pin.sym} 1820 1350 0 0 {name=l107 sig_type=std_logic lab=nc_1}
C {lab_pin.sym} 1820 1320 0 0 {name=l108 sig_type=std_logic lab=vss}
T {top of a W 0.42 L 40 diode: at 190 nA, with Rnc under it, it sets vbn_casc so M5a/b keep 0.19 V or more over their V_DSsat under M3, for r_o5} 1920 1300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1320 0 0 {name=Mnc_2 W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2720 1290 0 0 {name=l109 sig_type=std_logic lab=nc_1}
C {lab_pin.sym} 2680 1320 0 0 {name=l110 sig_type=std_logic lab=vbn_casc}
C {lab_pin.sym} 2720 1350 0 0 {name=l111 sig_type=std_logic lab=nc_2}
C {lab_pin.sym} 2720 1320 0 0 {name=l112 sig_type=std_logic lab=vss}
T {vbn_casc diode, four L 10 devices in series because the L 20 bin fails at ss} 2820 1300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1540 0 0 {name=Mnc_3 W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 20 1510 0 0 {name=l113 sig_type=std_logic lab=nc_2}
C {lab_pin.sym} -20 1540 0 0 {name=l114 sig_type=std_logic lab=vbn_casc}
C {lab_pin.sym} 20 1570 0 0 {name=l115 sig_type=std_logic lab=nc_3}
C {lab_pin.sym} 20 1540 0 0 {name=l116 sig_type=std_logic lab=vss}
T {vbn_casc diode, series device} 120 1520 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1540 0 0 {name=Mnc_4 W=0.42 L=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 920 1510 0 0 {name=l117 sig_type=std_logic lab=nc_3}
C {lab_pin.sym} 880 1540 0 0 {name=l118 sig_type=std_logic lab=vbn_casc}
C {lab_pin.sym} 920 1570 0 0 {name=l119 sig_type=std_logic lab=nc_4}
C {lab_pin.sym} 920 1540 0 0 {name=l120 sig_type=std_logic lab=vss}
T {vbn_casc diode, bottom device} 1020 1520 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 1540 0 0 {name=Rnc L=780 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 1510 0 0 {name=l121 sig_type=std_logic lab=nc_4}
C {lab_pin.sym} 1800 1570 0 0 {name=l122 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 1540 0 0 {name=l123 sig_type=std_logic lab=vss}
T {0.15 V at 190 nA lifts vbn_casc by the drop of the sink resistors, so M5a/b keep their V_DS over the degeneration} 1920 1520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 1540 0 0 {name=Mnc_source W=2 L=14 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2720 1510 0 0 {name=l124 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 1540 0 0 {name=l125 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2720 1570 0 0 {name=l126 sig_type=std_logic lab=vbn_casc}
C {lab_pin.sym} 2720 1540 0 0 {name=l127 sig_type=std_logic lab=vdd}
T {M2 unit, 190 nA into the vbn_casc diode} 2820 1520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1760 0 0 {name=Mdr_1 W=2 L=14 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 20 1730 0 0 {name=l128 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1760 0 0 {name=l129 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 1790 0 0 {name=l130 sig_type=std_logic lab=dr_1}
C {lab_pin.sym} 20 1760 0 0 {name=l131 sig_type=std_logic lab=vdd}
T {M2 unit, top of a series stack of seven that acts as one W 2 L 98 device: about 27 nA in strong inversion, where the long PMOS matches far better than a weak-inversion mirror} 120 1740 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1760 0 0 {name=Mdr_2 W=2 L=14 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 920 1730 0 0 {name=l132 sig_type=std_logic lab=dr_1}
C {lab_pin.sym} 880 1760 0 0 {name=l133 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 920 1790 0 0 {name=l134 sig_type=std_logic lab=dr_2}
C {lab_pin.sym} 920 1760 0 0 {name=l135 sig_type=std_logic lab=vdd}
T {M2 unit, series stack} 1020 1740 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1760 0 0 {name=Mdr_3 W=2 L=14 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1820 1730 0 0 {name=l136 sig_type=std_logic lab=dr_2}
C {lab_pin.sym} 1780 1760 0 0 {name=l137 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1820 1790 0 0 {name=l138 sig_type=std_logic lab=dr_3}
C {lab_pin.sym} 1820 1760 0 0 {name=l139 sig_type=std_logic lab=vdd}
T {M2 unit, series stack} 1920 1740 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 1760 0 0 {name=Mdr_4 W=2 L=14 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2720 1730 0 0 {name=l140 sig_type=std_logic lab=dr_3}
C {lab_pin.sym} 2680 1760 0 0 {name=l141 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2720 1790 0 0 {name=l142 sig_type=std_logic lab=dr_4}
C {lab_pin.sym} 2720 1760 0 0 {name=l143 sig_type=std_logic lab=vdd}
T {M2 unit, series stack} 2820 1740 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1980 0 0 {name=Mdr_5 W=2 L=14 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 20 1950 0 0 {name=l144 sig_type=std_logic lab=dr_4}
C {lab_pin.sym} -20 1980 0 0 {name=l145 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 2010 0 0 {name=l146 sig_type=std_logic lab=dr_5}
C {lab_pin.sym} 20 1980 0 0 {name=l147 sig_type=std_logic lab=vdd}
T {M2 unit, series stack} 120 1960 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1980 0 0 {name=Mdr_6 W=2 L=14 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 920 1950 0 0 {name=l148 sig_type=std_logic lab=dr_5}
C {lab_pin.sym} 880 1980 0 0 {name=l149 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 920 2010 0 0 {name=l150 sig_type=std_logic lab=dr_6}
C {lab_pin.sym} 920 1980 0 0 {name=l151 sig_type=std_logic lab=vdd}
T {M2 unit, series stack} 1020 1960 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1980 0 0 {name=Mdr_7 W=2 L=14 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1820 1950 0 0 {name=l152 sig_type=std_logic lab=dr_6}
C {lab_pin.sym} 1780 1980 0 0 {name=l153 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1820 2010 0 0 {name=l154 sig_type=std_logic lab=vbn_dac}
C {lab_pin.sym} 1820 1980 0 0 {name=l155 sig_type=std_logic lab=vdd}
T {M2 unit, bottom of the series stack, into the DAC diode} 1920 1960 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1980 0 0 {name=Mdac_1 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2720 1950 0 0 {name=l156 sig_type=std_logic lab=vbn_dac}
C {lab_pin.sym} 2680 1980 0 0 {name=l157 sig_type=std_logic lab=vbn_dac}
C {lab_pin.sym} 2720 2010 0 0 {name=l158 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 1980 0 0 {name=l159 sig_type=std_logic lab=vss}
T {bias unit as DAC diode: nineteen units share the stack current of about 26.5 nA, so each DAC half-unit sinks about 1.4 nA and the LSB of two half-units stays near 2.8 nA} 2820 1960 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=Mdac_2 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 20 2170 0 0 {name=l160 sig_type=std_logic lab=vbn_dac}
C {lab_pin.sym} -20 2200 0 0 {name=l161 sig_type=std_logic lab=vbn_dac}
C {lab_pin.sym} 20 2230 0 0 {name=l162 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2200 0 0 {name=l163 sig_type=std_logic lab=vss}
T {bias unit, same as Mdac_1} 120 2180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2200 0 0 {name=Mdac_3 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 920 2170 0 0 {name=l164 sig_type=std_logic lab=vbn_dac}
C {lab_pin.sym} 880 2200 0 0 {name=l165 sig_type=std_logic lab=vbn_dac}
C {lab_pin.sym} 920 2230 0 0 {name=l166 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 2200 0 0 {name=l167 sig_type=std_logic lab=vss}
T {bias unit, same as Mdac_1} 1020 2180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2200 0 0 {name=Mdac_4 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1820 2170 0 0 {name=l168 sig_type=std_logic lab=vbn_dac}
C {lab_pin.sym} 1780 2200 0 0 {name=l169 sig_type=std_logic lab=vbn_dac}
C {lab_pin.sym} 1820 2230 0 0 {name=l170 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 2200 0 0 {name=l171 sig_type=std_logic lab=vss}
T {bias unit, same as Mdac_1} 1920 2180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 2200 0 0 {name=Mdac_5 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2720 2170 0 0 {name=l172 sig_type=std_logic lab=vbn_dac}
C {lab_pin.sym} 2680 2200 0 0 {name=l173 sig_type=std_logic lab=vbn_dac}
C {lab_pin.sym} 2720 2230 0 0 {name=l174 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 2200 0 0 {name=l175 sig_type=std_logic lab=vss}
T {bias unit, same as Mdac_1} 2820 2180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2420 0 0 {name=Mdac_6 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 20 2390 0 0 {name=l176 sig_type=std_logic lab=vbn_dac}
C {lab_pin.sym} -20 2420 0 0 {name=l177 sig_type=std_logic lab=vbn_dac}
C {lab_pin.sym} 20 2450 0 0 {name=l178 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2420 0 0 {name=l179 sig_type=std_logic lab=vss}
T {bias unit, same as Mdac_1} 120 2400 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2420 0 0 {name=Mdac_7 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 920 2390 0 0 {name=l180 sig_type=std_logic lab=vbn_dac}
C {lab_pin.sym} 880 2420 0 0 {name=l181 sig_type=std_logic lab=vbn_dac}
C {lab_pin.sym} 920 2450 0 0 {name=l182 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 2420 0 0 {name=l183 sig_type=std_logic lab=vss}
T {bias unit, same as Mdac_1} 1020 2400 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2420 0 0 {name=Mdac_8 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1820 2390 0 0 {name=l184 sig_type=std_logic lab=vbn_dac}
C {lab_pin.sym} 1780 2420 0 0 {name=l185 sig_type=std_logic lab=vbn_dac}
C {lab_pin.sym} 1820 2450 0 0 {name=l186 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 2420 0 0 {name=l187 sig_type=std_logic lab=vss}
T {bias unit, same as Mdac_1} 1920 2400 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 2420 0 0 {name=Mdac_9 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2720 2390 0 0 {name=l188 sig_type=std_logic lab=vbn_dac}
C {lab_pin.sym} 2680 2420 0 0 {name=l189 sig_type=std_logic lab=vbn_dac}
C {lab_pin.sym} 2720 2450 0 0 {name=l190 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 2420 0 0 {name=l191 sig_type=std_logic lab=vss}
T {bias unit, same as Mdac_1} 2820 2400 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2640 0 0 {name=Mdac_10 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 20 2610 0 0 {name=l192 sig_type=std_logic lab=vbn_dac}
C {lab_pin.sym} -20 2640 0 0 {name=l193 sig_type=std_logic lab=vbn_dac}
C {lab_pin.sym} 20 2670 0 0 {name=l194 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2640 0 0 {name=l195 sig_type=std_logic lab=vss}
T {bias unit, same as Mdac_1} 120 2620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2640 0 0 {name=Mdac_11 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 920 2610 0 0 {name=l196 sig_type=std_logic lab=vbn_dac}
C {lab_pin.sym} 880 2640 0 0 {name=l197 sig_type=std_logic lab=vbn_dac}
C {lab_pin.sym} 920 2670 0 0 {name=l198 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 2640 0 0 {name=l199 sig_type=std_logic lab=vss}
T {bias unit, same as Mdac_1} 1020 2620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2640 0 0 {name=Mdac_12 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1820 2610 0 0 {name=l200 sig_type=std_logic lab=vbn_dac}
C {lab_pin.sym} 1780 2640 0 0 {name=l201 sig_type=std_logic lab=vbn_dac}
C {lab_pin.sym} 1820 2670 0 0 {name=l202 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 2640 0 0 {name=l203 sig_type=std_logic lab=vss}
T {bias unit, same as Mdac_1} 1920 2620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 2640 0 0 {name=Mdac_13 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2720 2610 0 0 {name=l204 sig_type=std_logic lab=vbn_dac}
C {lab_pin.sym} 2680 2640 0 0 {name=l205 sig_type=std_logic lab=vbn_dac}
C {lab_pin.sym} 2720 2670 0 0 {name=l206 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 2640 0 0 {name=l207 sig_type=std_logic lab=vss}
T {bias unit, same as Mdac_1} 2820 2620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2860 0 0 {name=Mdac_14 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 20 2830 0 0 {name=l208 sig_type=std_logic lab=vbn_dac}
C {lab_pin.sym} -20 2860 0 0 {name=l209 sig_type=std_logic lab=vbn_dac}
C {lab_pin.sym} 20 2890 0 0 {name=l210 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2860 0 0 {name=l211 sig_type=std_logic lab=vss}
T {bias unit, same as Mdac_1} 120 2840 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2860 0 0 {name=Mdac_15 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 920 2830 0 0 {name=l212 sig_type=std_logic lab=vbn_dac}
C {lab_pin.sym} 880 2860 0 0 {name=l213 sig_type=std_logic lab=vbn_dac}
C {lab_pin.sym} 920 2890 0 0 {name=l214 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 2860 0 0 {name=l215 sig_type=std_logic lab=vss}
T {bias unit, same as Mdac_1} 1020 2840 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2860 0 0 {name=Mdac_16 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1820 2830 0 0 {name=l216 sig_type=std_logic lab=vbn_dac}
C {lab_pin.sym} 1780 2860 0 0 {name=l217 sig_type=std_logic lab=vbn_dac}
C {lab_pin.sym} 1820 2890 0 0 {name=l218 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 2860 0 0 {name=l219 sig_type=std_logic lab=vss}
T {bias unit, same as Mdac_1} 1920 2840 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 2860 0 0 {name=Mdac_17 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2720 2830 0 0 {name=l220 sig_type=std_logic lab=vbn_dac}
C {lab_pin.sym} 2680 2860 0 0 {name=l221 sig_type=std_logic lab=vbn_dac}
C {lab_pin.sym} 2720 2890 0 0 {name=l222 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 2860 0 0 {name=l223 sig_type=std_logic lab=vss}
T {bias unit, same as Mdac_1} 2820 2840 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3080 0 0 {name=Mdac_18 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 20 3050 0 0 {name=l224 sig_type=std_logic lab=vbn_dac}
C {lab_pin.sym} -20 3080 0 0 {name=l225 sig_type=std_logic lab=vbn_dac}
C {lab_pin.sym} 20 3110 0 0 {name=l226 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3080 0 0 {name=l227 sig_type=std_logic lab=vss}
T {bias unit, same as Mdac_1} 120 3060 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 3080 0 0 {name=Mdac_19 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 920 3050 0 0 {name=l228 sig_type=std_logic lab=vbn_dac}
C {lab_pin.sym} 880 3080 0 0 {name=l229 sig_type=std_logic lab=vbn_dac}
C {lab_pin.sym} 920 3110 0 0 {name=l230 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 3080 0 0 {name=l231 sig_type=std_logic lab=vss}
T {bias unit, same as Mdac_1} 1020 3060 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 3080 0 0 {name=Cbyp_nc W=10 L=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1820 3050 0 0 {name=l232 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 3080 0 0 {name=l233 sig_type=std_logic lab=vbn_casc}
C {lab_pin.sym} 1820 3110 0 0 {name=l234 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 3080 0 0 {name=l235 sig_type=std_logic lab=vss}
T {gate capacitor of about 0.9 pF holds vbn_casc still against the cascode gates that couple into it} 1920 3060 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 3080 0 0 {name=Cbyp_pc W=10 L=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2720 3050 0 0 {name=l236 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 3080 0 0 {name=l237 sig_type=std_logic lab=vbp_casc}
C {lab_pin.sym} 2720 3110 0 0 {name=l238 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2720 3080 0 0 {name=l239 sig_type=std_logic lab=vdd}
T {gate capacitor of about 0.9 pF to vdd holds vbp_casc still against M4, M11 and M12} 2820 3060 0 0 0.25 0.25 {}
C {capa.sym} 0 3520 0 0 {name=Cw_iref m=1 value=4f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 3490 0 0 {name=l240 sig_type=std_logic lab=iref}
C {lab_pin.sym} 0 3550 0 0 {name=l241 sig_type=std_logic lab=vss}
T {strap from the pin to the reference diode} 60 3500 0 0 0.25 0.25 {}
C {capa.sym} 900 3520 0 0 {name=Cw_vbn m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 900 3490 0 0 {name=l242 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 900 3550 0 0 {name=l243 sig_type=std_logic lab=vss}
T {bias line to the tail, DDA tail and bias units across the macro} 960 3500 0 0 0.25 0.25 {}
C {capa.sym} 1800 3520 0 0 {name=Cw_vbp m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 1800 3490 0 0 {name=l244 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1800 3550 0 0 {name=l245 sig_type=std_logic lab=vss}
T {bias line to the source units and the vbn_casc source} 1860 3500 0 0 0.25 0.25 {}
C {capa.sym} 2700 3520 0 0 {name=Cw_vbn_casc m=1 value=15f footprint=1206 device="wire load"}
C {lab_pin.sym} 2700 3490 0 0 {name=l246 sig_type=std_logic lab=vbn_casc}
C {lab_pin.sym} 2700 3550 0 0 {name=l247 sig_type=std_logic lab=vss}
T {bias line to M3a/b and the trim cascode gate drivers} 2760 3500 0 0 0.25 0.25 {}
C {capa.sym} 0 3740 0 0 {name=Cw_vbp_casc m=1 value=8f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 3710 0 0 {name=l248 sig_type=std_logic lab=vbp_casc}
C {lab_pin.sym} 0 3770 0 0 {name=l249 sig_type=std_logic lab=vss}
T {bias line to M4a/b} 60 3720 0 0 0.25 0.25 {}
C {capa.sym} 900 3740 0 0 {name=Cw_vbn_dac m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 900 3710 0 0 {name=l250 sig_type=std_logic lab=vbn_dac}
C {lab_pin.sym} 900 3770 0 0 {name=l251 sig_type=std_logic lab=vss}
T {bias line from the DAC diode to kahto_trim} 960 3720 0 0 0.25 0.25 {}
