* kahto integrator passives

* 20 Mohm input arm: ten res_xhigh_po_0p35 segments of 271 um, about 2 Mohm each
.subckt input_arm a b sub
xr1 a n1 sub sky130_fd_pr__res_xhigh_po_0p35 l=271
xr2 n1 n2 sub sky130_fd_pr__res_xhigh_po_0p35 l=271
xr3 n2 n3 sub sky130_fd_pr__res_xhigh_po_0p35 l=271
xr4 n3 n4 sub sky130_fd_pr__res_xhigh_po_0p35 l=271
xr5 n4 n5 sub sky130_fd_pr__res_xhigh_po_0p35 l=271
xr6 n5 n6 sub sky130_fd_pr__res_xhigh_po_0p35 l=271
xr7 n6 n7 sub sky130_fd_pr__res_xhigh_po_0p35 l=271
xr8 n7 n8 sub sky130_fd_pr__res_xhigh_po_0p35 l=271
xr9 n8 n9 sub sky130_fd_pr__res_xhigh_po_0p35 l=271
xr10 n9 b sub sky130_fd_pr__res_xhigh_po_0p35 l=271
.ends input_arm

* integrating capacitor with its reset switch
.subckt feedback_cap input output reset sub
xcap input output sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xreset input reset output sub sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends feedback_cap
