v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kahto_cmfb: typed out by cells/table_to_schematic.py from cells/tables/kahto_cmfb.tbl} 0 -300 0 0 0.25 0.25 {}
C {iopin.sym} -400 40 0 0 {name=p1 lab=vdd sim_pinnumber=1}
C {iopin.sym} -400 80 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {iopin.sym} -400 120 0 0 {name=p3 lab=sense sim_pinnumber=3}
C {iopin.sym} -400 160 0 0 {name=p4 lab=ref sim_pinnumber=4}
C {iopin.sym} -400 200 0 0 {name=p5 lab=cmfb sim_pinnumber=5}
C {iopin.sym} -400 240 0 0 {name=p6 lab=tail1 sim_pinnumber=6}
C {iopin.sym} -400 280 0 0 {name=p7 lab=tail2 sim_pinnumber=7}
C {iopin.sym} -400 320 0 0 {name=p8 lab=vbn sim_pinnumber=8}
C {iopin.sym} -400 360 0 0 {name=p9 lab=vbp sim_pinnumber=9}
C {iopin.sym} -400 400 0 0 {name=p10 lab=vbp_casc sim_pinnumber=10}
C {iopin.sym} -400 440 0 0 {name=p11 lab=vbn_casc sim_pinnumber=11}
C {iopin.sym} -400 480 0 0 {name=p12 lab=pd sim_pinnumber=12}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M7a_1 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=tail1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {DDA tail unit: the bias unit at 100 nA, seven give 700 nA for two 350 nA quad halves} 120 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M7a_2 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 920 -30 0 0 {name=l5 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 880 0 0 0 {name=l6 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 920 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {DDA tail unit, same as M7a_1} 1020 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M7a_3 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1820 -30 0 0 {name=l9 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 1780 0 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1820 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {DDA tail unit, same as M7a_1} 1920 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=M7a_4 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2720 -30 0 0 {name=l13 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 2680 0 0 0 {name=l14 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2720 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {DDA tail unit, same as M7a_1} 2820 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=M7a_5 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 20 190 0 0 {name=l17 sig_type=std_logic lab=tail1}
C {lab_pin.sym} -20 220 0 0 {name=l18 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 250 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 220 0 0 {name=l20 sig_type=std_logic lab=vss}
T {DDA tail unit, same as M7a_1} 120 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 220 0 0 {name=M7a_6 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 920 190 0 0 {name=l21 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 880 220 0 0 {name=l22 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 920 250 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 220 0 0 {name=l24 sig_type=std_logic lab=vss}
T {DDA tail unit, same as M7a_1} 1020 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 220 0 0 {name=M7a_7 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1820 190 0 0 {name=l25 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 1780 220 0 0 {name=l26 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1820 250 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 220 0 0 {name=l28 sig_type=std_logic lab=vss}
T {DDA tail unit, same as M7a_1} 1920 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 220 0 0 {name=M7b_1 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2720 190 0 0 {name=l29 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 2680 220 0 0 {name=l30 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2720 250 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 220 0 0 {name=l32 sig_type=std_logic lab=vss}
T {DDA tail unit, same as M7a_1} 2820 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=M7b_2 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 20 410 0 0 {name=l33 sig_type=std_logic lab=tail2}
C {lab_pin.sym} -20 440 0 0 {name=l34 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 470 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 440 0 0 {name=l36 sig_type=std_logic lab=vss}
T {DDA tail unit, same as M7a_1} 120 420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 440 0 0 {name=M7b_3 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 920 410 0 0 {name=l37 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 880 440 0 0 {name=l38 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 920 470 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 440 0 0 {name=l40 sig_type=std_logic lab=vss}
T {DDA tail unit, same as M7a_1} 1020 420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 440 0 0 {name=M7b_4 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1820 410 0 0 {name=l41 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 1780 440 0 0 {name=l42 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1820 470 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 440 0 0 {name=l44 sig_type=std_logic lab=vss}
T {DDA tail unit, same as M7a_1} 1920 420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 440 0 0 {name=M7b_5 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2720 410 0 0 {name=l45 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 2680 440 0 0 {name=l46 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2720 470 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 440 0 0 {name=l48 sig_type=std_logic lab=vss}
T {DDA tail unit, same as M7a_1} 2820 420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=M7b_6 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 20 630 0 0 {name=l49 sig_type=std_logic lab=tail2}
C {lab_pin.sym} -20 660 0 0 {name=l50 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 690 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 660 0 0 {name=l52 sig_type=std_logic lab=vss}
T {DDA tail unit, same as M7a_1} 120 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 660 0 0 {name=M7b_7 W=2 L=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 920 630 0 0 {name=l53 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 880 660 0 0 {name=l54 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 920 690 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 660 0 0 {name=l56 sig_type=std_logic lab=vss}
T {DDA tail unit, same as M7a_1} 1020 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 660 0 0 {name=MIb_1 W=2 L=14 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1820 630 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 660 0 0 {name=l58 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1820 690 0 0 {name=l59 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1820 660 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {M2 unit at 190 nA, seven give the 1.34 uA fold source: 0.7 uA for M9b/c, about 83 nA for the compensating sink of kahto_trim and the rest for M10} 1920 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 660 0 0 {name=MIb_2 W=2 L=14 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2720 630 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 660 0 0 {name=l62 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2720 690 0 0 {name=l63 sig_type=std_logic lab=ref}
C {lab_pin.sym} 2720 660 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {fold source unit, same as MIb_1} 2820 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=MIb_3 W=2 L=14 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 20 850 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 880 0 0 {name=l66 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 910 0 0 {name=l67 sig_type=std_logic lab=ref}
C {lab_pin.sym} 20 880 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {fold source unit, same as MIb_1} 120 860 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 880 0 0 {name=MIb_4 W=2 L=14 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 920 850 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 880 0 0 {name=l70 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 920 910 0 0 {name=l71 sig_type=std_logic lab=ref}
C {lab_pin.sym} 920 880 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {fold source unit, same as MIb_1} 1020 860 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 880 0 0 {name=MIb_5 W=2 L=14 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1820 850 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 880 0 0 {name=l74 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1820 910 0 0 {name=l75 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1820 880 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {fold source unit, same as MIb_1} 1920 860 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 880 0 0 {name=MIb_6 W=2 L=14 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2720 850 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 880 0 0 {name=l78 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2720 910 0 0 {name=l79 sig_type=std_logic lab=ref}
C {lab_pin.sym} 2720 880 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {fold source unit, same as MIb_1} 2820 860 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=MIb_7 W=2 L=14 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 20 1070 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1100 0 0 {name=l82 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 1130 0 0 {name=l83 sig_type=std_logic lab=ref}
C {lab_pin.sym} 20 1100 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {fold source unit, same as MIb_1} 120 1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1100 0 0 {name=M11 W=5.35 L=1 nf=1 ad=1.5515 as=1.5515 pd=11.28 ps=11.28 nrd=0.0542 nrs=0.0542 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 920 1070 0 0 {name=l85 sig_type=std_logic lab=ref}
C {lab_pin.sym} 880 1100 0 0 {name=l86 sig_type=std_logic lab=vbp_casc}
C {lab_pin.sym} 920 1130 0 0 {name=l87 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 920 1100 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {lvt on vbp_casc at the W/L of M4 for 0.6 uA, so ref sits near the level of the folding nodes; L 1 keeps its gate off the ref pole} 1020 1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1100 0 0 {name=M10_1 W=0.5 L=4.04 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1820 1070 0 0 {name=l89 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1780 1100 0 0 {name=l90 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1820 1130 0 0 {name=l91 sig_type=std_logic lab=deg10_1}
C {lab_pin.sym} 1820 1100 0 0 {name=l92 sig_type=std_logic lab=vss}
T {control diode half: W 0.5 as the M5 units, L 4.04 against 3.6 sets K near 1.6 with two halves against three sink units, with the compensating sink of kahto_trim on ref} 1920 1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1100 0 0 {name=M10_2 W=0.5 L=4.04 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2720 1070 0 0 {name=l93 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 2680 1100 0 0 {name=l94 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 2720 1130 0 0 {name=l95 sig_type=std_logic lab=deg10_2}
C {lab_pin.sym} 2720 1100 0 0 {name=l96 sig_type=std_logic lab=vss}
T {control diode half, same as M10_1} 2820 1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1320 0 0 {name=R10_1 L=527 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1290 0 0 {name=l97 sig_type=std_logic lab=deg10_1}
C {lab_pin.sym} 0 1350 0 0 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 1320 0 0 {name=l99 sig_type=std_logic lab=vss}
T {degeneration of one diode half, about the 0.15 V drop of R5a_1 at 290 nA; L 527 instead of the equal-drop 517 centres the nominal output common mode on vcm} 120 1300 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 1320 0 0 {name=R10_2 L=527 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 1290 0 0 {name=l100 sig_type=std_logic lab=deg10_2}
C {lab_pin.sym} 900 1350 0 0 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 1320 0 0 {name=l102 sig_type=std_logic lab=vss}
T {diode degeneration, same as R10_1} 1020 1300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1320 0 0 {name=Mcmfb_park W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1820 1290 0 0 {name=l103 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1780 1320 0 0 {name=l104 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1820 1350 0 0 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1320 0 0 {name=l106 sig_type=std_logic lab=vss}
T {parks cmfb at vss so M5a/b and M10 stop; minimum size keeps its 1 fF off the common-mode pole} 1920 1300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 1320 0 0 {name=MIs_1 W=2 L=14 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2720 1290 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 1320 0 0 {name=l108 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2720 1350 0 0 {name=l109 sig_type=std_logic lab=sense}
C {lab_pin.sym} 2720 1320 0 0 {name=l110 sig_type=std_logic lab=vdd}
T {M2 unit, five give 0.96 uA: 0.7 uA for M9a/d and the rest through M12} 2820 1300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1540 0 0 {name=MIs_2 W=2 L=14 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 20 1510 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1540 0 0 {name=l112 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 1570 0 0 {name=l113 sig_type=std_logic lab=sense}
C {lab_pin.sym} 20 1540 0 0 {name=l114 sig_type=std_logic lab=vdd}
T {balance source unit, same as MIs_1} 120 1520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1540 0 0 {name=MIs_3 W=2 L=14 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 920 1510 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1540 0 0 {name=l116 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 920 1570 0 0 {name=l117 sig_type=std_logic lab=sense}
C {lab_pin.sym} 920 1540 0 0 {name=l118 sig_type=std_logic lab=vdd}
T {balance source unit, same as MIs_1} 1020 1520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1540 0 0 {name=MIs_4 W=2 L=14 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1820 1510 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 1540 0 0 {name=l120 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1820 1570 0 0 {name=l121 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1820 1540 0 0 {name=l122 sig_type=std_logic lab=vdd}
T {balance source unit, same as MIs_1} 1920 1520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 1540 0 0 {name=MIs_5 W=2 L=14 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2720 1510 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 1540 0 0 {name=l124 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2720 1570 0 0 {name=l125 sig_type=std_logic lab=sense}
C {lab_pin.sym} 2720 1540 0 0 {name=l126 sig_type=std_logic lab=vdd}
T {balance source unit, same as MIs_1} 2820 1520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1760 0 0 {name=M12 W=4.6 L=2 nf=1 ad=1.334 as=1.334 pd=9.78 ps=9.78 nrd=0.063 nrs=0.063 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 20 1730 0 0 {name=l127 sig_type=std_logic lab=sense}
C {lab_pin.sym} -20 1760 0 0 {name=l128 sig_type=std_logic lab=vbp_casc}
C {lab_pin.sym} 20 1790 0 0 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1760 0 0 {name=l130 sig_type=std_logic lab=vdd}
T {lvt on vbp_casc near the density of M11 for about 0.27 uA, so sense sits within 15 mV of ref} 120 1740 0 0 0.25 0.25 {}
