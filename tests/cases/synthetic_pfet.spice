* Synthetic PMOS for the bench-side diode
.subckt sky130_fd_pr__pfet_01v8 d g s b L=1 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
bchannel s d i = {i0} * exp((v(s, g) - {vth_diode}) / {slope})
.ends sky130_fd_pr__pfet_01v8
