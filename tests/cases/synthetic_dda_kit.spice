* Synthetic kit devices for the dda_offset bench
* Each transistor is an exponential in its gate drive, scaled from the W 2 L 5 nfet unit or the
* W 2 L 14 pfet unit, with one bench threshold for each kind.

.subckt sky130_fd_pr__nfet_01v8 d g s b L=1 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
bchannel d s i = {i0_n} * {W} / {L} / 0.4 * exp((v(g, s) - {vth_bench_n}) / {slope})
.ends sky130_fd_pr__nfet_01v8

.subckt sky130_fd_pr__pfet_01v8 d g s b L=1 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
bchannel s d i = {i0_p} * {W} / {L} * 7 * exp((v(s, g) - {vth_bench_p}) / {slope})
.ends sky130_fd_pr__pfet_01v8

.subckt sky130_fd_pr__pfet_01v8_lvt d g s b L=1 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
bchannel s d i = {i0_p} * exp((v(s, g) - {vth_casc}) / {slope})
.ends sky130_fd_pr__pfet_01v8_lvt

.subckt sky130_fd_pr__res_high_po_0p35 r0 r1 b L=1 mult=1
rbody r0 r1 {L * rsheet}
.ends sky130_fd_pr__res_high_po_0p35
