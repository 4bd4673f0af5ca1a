v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kahto_pair: typed out by cells/table_to_schematic.py from cells/tables/kahto_pair.tbl} 0 -300 0 0 0.25 0.25 {}
C {iopin.sym} -400 40 0 0 {name=p1 lab=inp sim_pinnumber=1}
C {iopin.sym} -400 80 0 0 {name=p2 lab=inn sim_pinnumber=2}
C {iopin.sym} -400 120 0 0 {name=p3 lab=fold_n sim_pinnumber=3}
C {iopin.sym} -400 160 0 0 {name=p4 lab=fold_p sim_pinnumber=4}
C {iopin.sym} -400 200 0 0 {name=p5 lab=tail sim_pinnumber=5}
C {iopin.sym} -400 240 0 0 {name=p6 lab=vss sim_pinnumber=6}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1a_1 W=10 L=3.2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=fold_n}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {half of M1a: W/L 3 puts 350 nA per side in weak inversion for gm1 near 8.3 uA/V, L 3.2 brings r_o1 up to that of the M2 sources and 64 um2 per side keeps the pair sigma near 0.6 mV} 120 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M1b_1 W=10 L=3.2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 920 -30 0 0 {name=l5 sig_type=std_logic lab=fold_p}
C {lab_pin.sym} 880 0 0 0 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 920 30 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 920 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {half of M1b, same size as M1a} 1020 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M1b_2 W=10 L=3.2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1820 -30 0 0 {name=l9 sig_type=std_logic lab=fold_p}
C {lab_pin.sym} 1780 0 0 0 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1820 30 0 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1820 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {half of M1b, same size as M1a} 1920 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=M1a_2 W=10 L=3.2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 2720 -30 0 0 {name=l13 sig_type=std_logic lab=fold_n}
C {lab_pin.sym} 2680 0 0 0 {name=l14 sig_type=std_logic lab=inp}
C {lab_pin.sym} 2720 30 0 0 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2720 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {half of M1a, same size as M1a_1} 2820 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MD1 W=10 L=3.2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 20 190 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 220 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 250 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 220 0 0 {name=l20 sig_type=std_logic lab=vss}
T {end dummy, same size as the pair halves} 120 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 220 0 0 {name=MD2 W=10 L=3.2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 920 190 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 220 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 250 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 220 0 0 {name=l24 sig_type=std_logic lab=vss}
T {end dummy, same size as the pair halves} 1020 200 0 0 0.25 0.25 {}
