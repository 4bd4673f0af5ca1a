v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kahto_fold: typed out by cells/table_to_schematic.py from cells/tables/kahto_fold.tbl} 0 -300 0 0 0.25 0.25 {}
C {iopin.sym} -400 40 0 0 {name=p1 lab=vdd sim_pinnumber=1}
C {iopin.sym} -400 80 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {iopin.sym} -400 120 0 0 {name=p3 lab=fold_n sim_pinnumber=3}
C {iopin.sym} -400 160 0 0 {name=p4 lab=fold_p sim_pinnumber=4}
C {iopin.sym} -400 200 0 0 {name=p5 lab=outn sim_pinnumber=5}
C {iopin.sym} -400 240 0 0 {name=p6 lab=outp sim_pinnumber=6}
C {iopin.sym} -400 280 0 0 {name=p7 lab=tail sim_pinnumber=7}
C {iopin.sym} -400 320 0 0 {name=p8 lab=cmfb sim_pinnumber=8}
C {iopin.sym} -400 360 0 0 {name=p9 lab=vbn sim_pinnumber=9}
C {iopin.sym} -400 400 0 0 {name=p10 lab=vbp sim_pinnumber=10}
C {iopin.sym} -400 440 0 0 {name=p11 lab=vbn_casc sim_pinnumber=11}
C {iopin.sym} -400 480 0 0 {name=p12 lab=vbp_casc sim_pinnumber=12}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M0_1 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {tail unit: the 10 um2 bias unit at 100 nA, seven give 700 nA for two 350 nA input halves} 120 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M0_2 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 920 -30 0 0 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 880 0 0 0 {name=l6 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 920 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {tail unit, same as M0_1} 1020 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M0_3 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1820 -30 0 0 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1780 0 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1820 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {tail unit, same as M0_1} 1920 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=M0_4 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2720 -30 0 0 {name=l13 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2680 0 0 0 {name=l14 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2720 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {tail unit, same as M0_1} 2820 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=M0_5 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 20 190 0 0 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 220 0 0 {name=l18 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 250 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 220 0 0 {name=l20 sig_type=std_logic lab=vss}
T {tail unit, same as M0_1} 120 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 220 0 0 {name=M0_6 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 920 190 0 0 {name=l21 sig_type=std_logic lab=tail}
C {lab_pin.sym} 880 220 0 0 {name=l22 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 920 250 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 220 0 0 {name=l24 sig_type=std_logic lab=vss}
T {tail unit, same as M0_1} 1020 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 220 0 0 {name=M0_7 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1820 190 0 0 {name=l25 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1780 220 0 0 {name=l26 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1820 250 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 220 0 0 {name=l28 sig_type=std_logic lab=vss}
T {tail unit, same as M0_1} 1920 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 220 0 0 {name=M2a_1 W=2 L=14 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2720 190 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 220 0 0 {name=l30 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2720 250 0 0 {name=l31 sig_type=std_logic lab=fold_n}
C {lab_pin.sym} 2720 220 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {source unit: 190 nA at W/L 2/14 runs in strong inversion with V_DSsat near 0.18 V, so M2 and M4 fit under the outputs at 1.62 V; 196 um2 per side keeps its offset share near 0.6 mV} 2820 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=M2a_2 W=2 L=14 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 20 410 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 440 0 0 {name=l34 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 470 0 0 {name=l35 sig_type=std_logic lab=fold_n}
C {lab_pin.sym} 20 440 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {source unit, same as M2a_1} 120 420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 440 0 0 {name=M2a_3 W=2 L=14 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 920 410 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 440 0 0 {name=l38 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 920 470 0 0 {name=l39 sig_type=std_logic lab=fold_n}
C {lab_pin.sym} 920 440 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {source unit, same as M2a_1} 1020 420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 440 0 0 {name=M2a_4 W=2 L=14 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1820 410 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 440 0 0 {name=l42 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1820 470 0 0 {name=l43 sig_type=std_logic lab=fold_n}
C {lab_pin.sym} 1820 440 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {source unit, same as M2a_1} 1920 420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 440 0 0 {name=M2a_5 W=2 L=14 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2720 410 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 440 0 0 {name=l46 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2720 470 0 0 {name=l47 sig_type=std_logic lab=fold_n}
C {lab_pin.sym} 2720 440 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {source unit, same as M2a_1} 2820 420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=M2a_6 W=2 L=14 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 20 630 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 660 0 0 {name=l50 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 690 0 0 {name=l51 sig_type=std_logic lab=fold_n}
C {lab_pin.sym} 20 660 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {source unit, same as M2a_1} 120 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 660 0 0 {name=M2a_7 W=2 L=14 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 920 630 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 660 0 0 {name=l54 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 920 690 0 0 {name=l55 sig_type=std_logic lab=fold_n}
C {lab_pin.sym} 920 660 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {source unit, same as M2a_1} 1020 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 660 0 0 {name=M2b_1 W=2 L=14 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1820 630 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 660 0 0 {name=l58 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1820 690 0 0 {name=l59 sig_type=std_logic lab=fold_p}
C {lab_pin.sym} 1820 660 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {source unit, same as M2a_1} 1920 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 660 0 0 {name=M2b_2 W=2 L=14 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2720 630 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 660 0 0 {name=l62 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2720 690 0 0 {name=l63 sig_type=std_logic lab=fold_p}
C {lab_pin.sym} 2720 660 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {source unit, same as M2a_1} 2820 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=M2b_3 W=2 L=14 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 20 850 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 880 0 0 {name=l66 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 910 0 0 {name=l67 sig_type=std_logic lab=fold_p}
C {lab_pin.sym} 20 880 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {source unit, same as M2a_1} 120 860 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 880 0 0 {name=M2b_4 W=2 L=14 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 920 850 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 880 0 0 {name=l70 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 920 910 0 0 {name=l71 sig_type=std_logic lab=fold_p}
C {lab_pin.sym} 920 880 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {source unit, same as M2a_1} 1020 860 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 880 0 0 {name=M2b_5 W=2 L=14 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1820 850 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 880 0 0 {name=l74 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1820 910 0 0 {name=l75 sig_type=std_logic lab=fold_p}
C {lab_pin.sym} 1820 880 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {source unit, same as M2a_1} 1920 860 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 880 0 0 {name=M2b_6 W=2 L=14 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2720 850 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 880 0 0 {name=l78 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2720 910 0 0 {name=l79 sig_type=std_logic lab=fold_p}
C {lab_pin.sym} 2720 880 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {source unit, same as M2a_1} 2820 860 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=M2b_7 W=2 L=14 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 20 1070 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1100 0 0 {name=l82 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 1130 0 0 {name=l83 sig_type=std_logic lab=fold_p}
C {lab_pin.sym} 20 1100 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {source unit, same as M2a_1} 120 1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1100 0 0 {name=M4a W=48 L=6 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0.006 nrs=0.006 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 920 1070 0 0 {name=l85 sig_type=std_logic lab=fold_n}
C {lab_pin.sym} 880 1100 0 0 {name=l86 sig_type=std_logic lab=vbp_casc}
C {lab_pin.sym} 920 1130 0 0 {name=l87 sig_type=std_logic lab=outn}
C {lab_pin.sym} 920 1100 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {lvt so vbp_casc stays 0.45 V or more at ss_cold, W/L 8 keeps it in weak inversion at 1.0 uA, L 6 for gm4 r_o4 near 300 with 0.24 V of margin at fs_low_hot while the phase margin stays above 73 deg} 1020 1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1100 0 0 {name=M4b W=48 L=6 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0.006 nrs=0.006 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 1820 1070 0 0 {name=l89 sig_type=std_logic lab=fold_p}
C {lab_pin.sym} 1780 1100 0 0 {name=l90 sig_type=std_logic lab=vbp_casc}
C {lab_pin.sym} 1820 1130 0 0 {name=l91 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1820 1100 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {same as M4a} 1920 1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1100 0 0 {name=M3a W=12 L=3 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2720 1070 0 0 {name=l93 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2680 1100 0 0 {name=l94 sig_type=std_logic lab=vbn_casc}
C {lab_pin.sym} 2720 1130 0 0 {name=l95 sig_type=std_logic lab=sink_n}
C {lab_pin.sym} 2720 1100 0 0 {name=l96 sig_type=std_logic lab=vss}
T {W/L 4 keeps VGS low at 1.0 uA so the output swings down to about 0.45 V; L 3 gives gm3 r_o3 near 200 and keeps the sink-node pole off the common-mode loop} 2820 1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=M3b W=12 L=3 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 20 1290 0 0 {name=l97 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 1320 0 0 {name=l98 sig_type=std_logic lab=vbn_casc}
C {lab_pin.sym} 20 1350 0 0 {name=l99 sig_type=std_logic lab=sink_p}
C {lab_pin.sym} 20 1320 0 0 {name=l100 sig_type=std_logic lab=vss}
T {same as M3a} 120 1300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1320 0 0 {name=M5a_1 W=0.5 L=3.6 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 920 1290 0 0 {name=l101 sig_type=std_logic lab=sink_n}
C {lab_pin.sym} 880 1320 0 0 {name=l102 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 920 1350 0 0 {name=l103 sig_type=std_logic lab=deg5a_1}
C {lab_pin.sym} 920 1320 0 0 {name=l104 sig_type=std_logic lab=vss}
T {sink unit: 320 nA in moderate inversion, three units against the two halves of M10 give K near 1.6; L 3.6 trims the gate area on cmfb to hold the common-mode pole once the resistors lower the diode conductance} 1020 1300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1320 0 0 {name=M5a_2 W=0.5 L=3.6 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1820 1290 0 0 {name=l105 sig_type=std_logic lab=sink_n}
C {lab_pin.sym} 1780 1320 0 0 {name=l106 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1820 1350 0 0 {name=l107 sig_type=std_logic lab=deg5a_2}
C {lab_pin.sym} 1820 1320 0 0 {name=l108 sig_type=std_logic lab=vss}
T {sink unit, same as M5a_1} 1920 1300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1320 0 0 {name=M5a_3 W=0.5 L=3.6 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2720 1290 0 0 {name=l109 sig_type=std_logic lab=sink_n}
C {lab_pin.sym} 2680 1320 0 0 {name=l110 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 2720 1350 0 0 {name=l111 sig_type=std_logic lab=deg5a_3}
C {lab_pin.sym} 2720 1320 0 0 {name=l112 sig_type=std_logic lab=vss}
T {sink unit, same as M5a_1} 2820 1300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1540 0 0 {name=M5b_1 W=0.5 L=3.6 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 20 1510 0 0 {name=l113 sig_type=std_logic lab=sink_p}
C {lab_pin.sym} -20 1540 0 0 {name=l114 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 20 1570 0 0 {name=l115 sig_type=std_logic lab=deg5b_1}
C {lab_pin.sym} 20 1540 0 0 {name=l116 sig_type=std_logic lab=vss}
T {sink unit, same as M5a_1} 120 1520 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1540 0 0 {name=M5b_2 W=0.5 L=3.6 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 920 1510 0 0 {name=l117 sig_type=std_logic lab=sink_p}
C {lab_pin.sym} 880 1540 0 0 {name=l118 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 920 1570 0 0 {name=l119 sig_type=std_logic lab=deg5b_2}
C {lab_pin.sym} 920 1540 0 0 {name=l120 sig_type=std_logic lab=vss}
T {sink unit, same as M5a_1} 1020 1520 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1540 0 0 {name=M5b_3 W=0.5 L=3.6 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1820 1510 0 0 {name=l121 sig_type=std_logic lab=sink_p}
C {lab_pin.sym} 1780 1540 0 0 {name=l122 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1820 1570 0 0 {name=l123 sig_type=std_logic lab=deg5b_3}
C {lab_pin.sym} 1820 1540 0 0 {name=l124 sig_type=std_logic lab=vss}
T {sink unit, same as M5a_1} 1920 1520 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2700 1540 0 0 {name=R5a_1 L=470 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2700 1510 0 0 {name=l125 sig_type=std_logic lab=deg5a_1}
C {lab_pin.sym} 2700 1570 0 0 {name=l126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2680 1540 0 0 {name=l127 sig_type=std_logic lab=vss}
T {degeneration of one sink unit: 0.15 V at 320 nA divides the unit's own noise current by (1 + gm5 R) squared; the same drop as R10 keeps K} 2820 1520 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1760 0 0 {name=R5a_2 L=470 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1730 0 0 {name=l128 sig_type=std_logic lab=deg5a_2}
C {lab_pin.sym} 0 1790 0 0 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 1760 0 0 {name=l130 sig_type=std_logic lab=vss}
T {sink degeneration, same as R5a_1} 120 1740 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 1760 0 0 {name=R5a_3 L=470 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 1730 0 0 {name=l131 sig_type=std_logic lab=deg5a_3}
C {lab_pin.sym} 900 1790 0 0 {name=l132 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 1760 0 0 {name=l133 sig_type=std_logic lab=vss}
T {sink degeneration, same as R5a_1} 1020 1740 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 1760 0 0 {name=R5b_1 L=470 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 1730 0 0 {name=l134 sig_type=std_logic lab=deg5b_1}
C {lab_pin.sym} 1800 1790 0 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 1760 0 0 {name=l136 sig_type=std_logic lab=vss}
T {sink degeneration, same as R5a_1} 1920 1740 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2700 1760 0 0 {name=R5b_2 L=470 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2700 1730 0 0 {name=l137 sig_type=std_logic lab=deg5b_2}
C {lab_pin.sym} 2700 1790 0 0 {name=l138 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2680 1760 0 0 {name=l139 sig_type=std_logic lab=vss}
T {sink degeneration, same as R5a_1} 2820 1740 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1980 0 0 {name=R5b_3 L=470 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1950 0 0 {name=l140 sig_type=std_logic lab=deg5b_3}
C {lab_pin.sym} 0 2010 0 0 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 1980 0 0 {name=l142 sig_type=std_logic lab=vss}
T {sink degeneration, same as R5a_1} 120 1960 0 0 0.25 0.25 {}
