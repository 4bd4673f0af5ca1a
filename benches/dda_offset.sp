* kahto_cmfb common-mode offset
.include $ROOT/build/kahto_cmfb.spice

vvdd vdd 0 {vdd}

* Each bench device carries the current of its own units but has mult set to ten thousand times
* its unit count. The kit reads mult only in its mismatch draw, so the bench devices have a
* hundredth of their own mismatch and the figure is the cell's.

* vbp and vbn from one-unit diodes at the unit currents
xvbp_diode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=14 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=10000
ivbp vbp 0 190n
xvbn_diode vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=10000
ivbn vdd vbn 100n

* vbp_casc from an lvt diode at 100 nA under the folding-node level, as in kahto_bias
vlevel level 0 {vdd - 0.35}
xcasc_diode vbp_casc vbp_casc level vdd sky130_fd_pr__pfet_01v8_lvt L=6 W=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 nrd=0.0644 nrs=0.0644 sa=0 sb=0 sd=0 mult=10000
icasc vbp_casc 0 100n

* the quad's four halves, two W 10 devices each, both outputs at out and the reference at 0.9 V
vvcm vcm 0 0.9
vout out 0 0.9
xhalf_a sense out quad_tail1 0 sky130_fd_pr__nfet_01v8 L=3.2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=20000 m=2
xhalf_b ref vcm quad_tail1 0 sky130_fd_pr__nfet_01v8 L=3.2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=20000 m=2
xhalf_c ref vcm quad_tail2 0 sky130_fd_pr__nfet_01v8 L=3.2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=20000 m=2
xhalf_d sense out quad_tail2 0 sky130_fd_pr__nfet_01v8 L=3.2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=20000 m=2
vtail1 quad_tail1 tail1 0
vtail2 quad_tail2 tail2 0

* compensating sink of kahto_trim
itrim ref 0 83n

* cmfb held at the level of one M10 half on half the design current of 547 nA, which is seven
* 190 nA units less 700 nA for the quad and 83 nA for the trim sink. The replica's resistor is ten
* segments, as drawn.
xreplica hold hold replica_s 0 sky130_fd_pr__nfet_01v8 L=4.04 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=10000
xreplica_r1 0 replica_1 0 sky130_fd_pr__res_high_po_0p35 L=52.7 mult=10000
xreplica_r2 replica_1 replica_2 0 sky130_fd_pr__res_high_po_0p35 L=52.7 mult=10000
xreplica_r3 replica_2 replica_3 0 sky130_fd_pr__res_high_po_0p35 L=52.7 mult=10000
xreplica_r4 replica_3 replica_4 0 sky130_fd_pr__res_high_po_0p35 L=52.7 mult=10000
xreplica_r5 replica_4 replica_5 0 sky130_fd_pr__res_high_po_0p35 L=52.7 mult=10000
xreplica_r6 replica_5 replica_6 0 sky130_fd_pr__res_high_po_0p35 L=52.7 mult=10000
xreplica_r7 replica_6 replica_7 0 sky130_fd_pr__res_high_po_0p35 L=52.7 mult=10000
xreplica_r8 replica_7 replica_8 0 sky130_fd_pr__res_high_po_0p35 L=52.7 mult=10000
xreplica_r9 replica_8 replica_9 0 sky130_fd_pr__res_high_po_0p35 L=52.7 mult=10000
xreplica_r10 replica_9 replica_s 0 sky130_fd_pr__res_high_po_0p35 L=52.7 mult=10000
ireplica vdd hold 273.5n
ehold held 0 hold 0 1
vhold cmfb held 0

* pd low, and vbn_casc, which no device of the cell uses, on ground
xcmfb vdd 0 sense ref cmfb tail1 tail2 vbn vbp vbp_casc 0 0 kahto_cmfb

.control
save vdd sense ref cmfb tail1 tail2 vtail1#branch vtail2#branch vhold#branch
dc vout 0.89 0.91 0.05m

* The cell pushes into vhold what M10 cannot take at the replica level, and the quad halves
* take more from ref as the output common mode falls.
let i_hold = vhold#branch
let i_tail1 = vtail1#branch
let i_tail2 = vtail2#branch
let i_hold_slope = deriv(i_hold)

* A failed measure leaves its name unset or stale, so each result is preset to a flag first.
let missing = -1e30
let balance = missing
let error_vcm = missing
let slope_vcm = missing
let tail1_vcm = missing
let tail2_vcm = missing
let cmfb_balance = missing
let ref_balance = missing
let sense_balance = missing
meas dc balance when i_hold=0
meas dc error_vcm find i_hold at=0.9
meas dc slope_vcm find i_hold_slope at=0.9
meas dc tail1_vcm find i_tail1 at=0.9
meas dc tail2_vcm find i_tail2 at=0.9
if balance eq missing
  echo "Error: dda_offset: cmfb does not reach the replica level within +-10 mV of output common mode"
  quit 1
end
if error_vcm eq missing or slope_vcm eq missing or tail1_vcm eq missing or tail2_vcm eq missing
  echo "Error: dda_offset: a value at the reference common mode was not measured"
  quit 1
end
meas dc cmfb_balance find v(cmfb) when i_hold=0
meas dc ref_balance find v(ref) when i_hold=0
meas dc sense_balance find v(sense) when i_hold=0

* check seven bias units in each tail, where one unit missing is 14% short
let expected = 7 * 100e-9
if tail1_vcm lt 0.9 * expected or tail1_vcm gt 1.1 * expected or tail2_vcm lt 0.9 * expected or tail2_vcm gt 1.1 * expected
  echo "Error: dda_offset: a tail current is not seven times the 100 nA bias unit"
  quit 1
end

* figures: offset, the current error at the reference and the quad's slope there, tails and levels
let dda_offset_mv = (balance - 0.9) * 1e3
let dda_ref_error_na = error_vcm * 1e9
let quad_slope_ua_per_v = slope_vcm * 1e6
let tail1_na = tail1_vcm * 1e9
let tail2_na = tail2_vcm * 1e9
let cmfb_v = cmfb_balance
let ib_vsd_v = v(vdd)[0] - ref_balance
let m11_vsd_v = ref_balance - cmfb_balance
let sense_less_ref_mv = (sense_balance - ref_balance) * 1e3
print dda_offset_mv dda_ref_error_na quad_slope_ua_per_v tail1_na tail2_na
print cmfb_v ib_vsd_v m11_vsd_v sense_less_ref_mv
.endc
.end
