v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kahto_cmfb_quad: typed out by cells/table_to_schematic.py from cells/tables/kahto_cmfb_quad.tbl} 0 -300 0 0 0.25 0.25 {}
C {iopin.sym} -400 40 0 0 {name=p1 lab=outp sim_pinnumber=1}
C {iopin.sym} -400 80 0 0 {name=p2 lab=outn sim_pinnumber=2}
C {iopin.sym} -400 120 0 0 {name=p3 lab=vcm sim_pinnumber=3}
C {iopin.sym} -400 160 0 0 {name=p4 lab=sense sim_pinnumber=4}
C {iopin.sym} -400 200 0 0 {name=p5 lab=ref sim_pinnumber=5}
C {iopin.sym} -400 240 0 0 {name=p6 lab=tail1 sim_pinnumber=6}
C {iopin.sym} -400 280 0 0 {name=p7 lab=tail2 sim_pinnumber=7}
C {iopin.sym} -400 320 0 0 {name=p8 lab=vss sim_pinnumber=8}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M9a_1 W=10 L=3.2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=sense}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {half of M9a: same device and 350 nA as M1, so gm9 equals gm1} 120 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M9b_1 W=10 L=3.2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 920 -30 0 0 {name=l5 sig_type=std_logic lab=ref}
C {lab_pin.sym} 880 0 0 0 {name=l6 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 920 30 0 0 {name=l7 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 920 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {half of M9b, same as M9a} 1020 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M9c_1 W=10 L=3.2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1820 -30 0 0 {name=l9 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1780 0 0 0 {name=l10 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1820 30 0 0 {name=l11 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 1820 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {half of M9c, same as M9a} 1920 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=M9d_1 W=10 L=3.2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2720 -30 0 0 {name=l13 sig_type=std_logic lab=sense}
C {lab_pin.sym} 2680 0 0 0 {name=l14 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2720 30 0 0 {name=l15 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 2720 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {half of M9d, same as M9a} 2820 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=M9d_2 W=10 L=3.2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 20 190 0 0 {name=l17 sig_type=std_logic lab=sense}
C {lab_pin.sym} -20 220 0 0 {name=l18 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 250 0 0 {name=l19 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 20 220 0 0 {name=l20 sig_type=std_logic lab=vss}
T {half of M9d, same as M9a} 120 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 220 0 0 {name=M9c_2 W=10 L=3.2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 920 190 0 0 {name=l21 sig_type=std_logic lab=ref}
C {lab_pin.sym} 880 220 0 0 {name=l22 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 920 250 0 0 {name=l23 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 920 220 0 0 {name=l24 sig_type=std_logic lab=vss}
T {half of M9c, same as M9a} 1020 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 220 0 0 {name=M9b_2 W=10 L=3.2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1820 190 0 0 {name=l25 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1780 220 0 0 {name=l26 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1820 250 0 0 {name=l27 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 1820 220 0 0 {name=l28 sig_type=std_logic lab=vss}
T {half of M9b, same as M9a} 1920 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 220 0 0 {name=M9a_2 W=10 L=3.2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2720 190 0 0 {name=l29 sig_type=std_logic lab=sense}
C {lab_pin.sym} 2680 220 0 0 {name=l30 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2720 250 0 0 {name=l31 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 2720 220 0 0 {name=l32 sig_type=std_logic lab=vss}
T {half of M9a, same as M9a} 2820 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MD1 W=10 L=3.2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 20 410 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 440 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 470 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 440 0 0 {name=l36 sig_type=std_logic lab=vss}
T {end dummy, same size as the quad halves} 120 420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 440 0 0 {name=MD2 W=10 L=3.2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 920 410 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 440 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 470 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 440 0 0 {name=l40 sig_type=std_logic lab=vss}
T {end dummy, same size as the quad halves} 1020 420 0 0 0.25 0.25 {}
