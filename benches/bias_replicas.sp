* kahto_bias line currents into unit replicas
.include $ROOT/build/kahto_bias.spice

* supply and the 1 uA reference from vdd
vsupply vdd 0 {vdd}
iref vdd iref 1u

* pd high until 2 us, then low with a 10 ns edge through 1 kohm
* The run starts parked and wakes the cell as the macro does, so the figures come from the state
* that the ready loop reaches by itself, not from whichever solution an operating point finds.
vpd pd_src 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
rpd pd_src pd 1k

xbias vdd 0 iref vbn vbp vbn_casc vbp_casc vbn_dac pd pd_b kahto_bias

* seven bias units, as in each tail
.subckt bias_units drain gate
xu1 drain gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu2 drain gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu3 drain gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu4 drain gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu5 drain gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu6 drain gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu7 drain gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bias_units

* thirteen M2 units, half the source units on vbp
.subckt source_units drain gate supply
xu1 drain gate supply supply sky130_fd_pr__pfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu2 drain gate supply supply sky130_fd_pr__pfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu3 drain gate supply supply sky130_fd_pr__pfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu4 drain gate supply supply sky130_fd_pr__pfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu5 drain gate supply supply sky130_fd_pr__pfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu6 drain gate supply supply sky130_fd_pr__pfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu7 drain gate supply supply sky130_fd_pr__pfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu8 drain gate supply supply sky130_fd_pr__pfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu9 drain gate supply supply sky130_fd_pr__pfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu10 drain gate supply supply sky130_fd_pr__pfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu11 drain gate supply supply sky130_fd_pr__pfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu12 drain gate supply supply sky130_fd_pr__pfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu13 drain gate supply supply sky130_fd_pr__pfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends source_units

* vbn: the fold tail and both DDA tails, 21 units with their drains at the tail level
vtails tails 0 0.35
xtail_fold tails vbn bias_units
xtail_dda1 tails vbn bias_units
xtail_dda2 tails vbn bias_units

* vbp: the 26 source units of the folding nodes, sense and ref, drains at the folding level
vsources sources 0 {vdd - 0.35}
xsource_a sources vbp vdd source_units
xsource_b sources vbp vdd source_units

* vbn_casc: M3a and M3b, each carrying 1.0 uA from the output level
vouts outs 0 0.9
xm3a outs vbn_casc sink_a 0 sky130_fd_pr__nfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm3b outs vbn_casc sink_b 0 sky130_fd_pr__nfet_01v8 w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
isink_a sink_a 0 1u
isink_b sink_b 0 1u

* vbp_casc: M4a and M4b, each fed 1.0 uA at its source, drains at the output level
xm4a outs vbp_casc fold_a vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xm4b outs vbp_casc fold_b vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
ifold_a vdd fold_a 1u
ifold_b vdd fold_b 1u

* vbn_dac: 42 of the 121 DAC units as the replica, the other 79 as gate load only
vdac dac 0 0.6
xdac_1 dac vbn_dac bias_units
xdac_2 dac vbn_dac bias_units
xdac_3 dac vbn_dac bias_units
xdac_4 dac vbn_dac bias_units
xdac_5 dac vbn_dac bias_units
xdac_6 dac vbn_dac bias_units
vdac_load dac_load 0 0.6
xdac_load dac_load vbn_dac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=79

.control
save vdd vbn vbp vbn_casc vbp_casc vbn_dac xbias.ready xbias.boost_en sink_a sink_b fold_a fold_b
save vtails#branch vsources#branch vdac#branch @m.xsource_a.xu1.msky130_fd_pr__pfet_01v8[vdsat]
tran 0.2u 300u 0 0.5u

* meas still answers over a window past the end of the data, so a short run is refused here.
let end_time = time[length(time) - 1]
if end_time lt 299.999e-6
  echo "Error: bias_replicas: the transient stopped before the end of the last window"
  quit 1
end

* A failed measure leaves its name unset or stale, so each result is preset to a flag first.
let missing = -1e30
let tail_early = missing
let tail_late = missing
let source_early = missing
let source_late = missing
let dac_early = missing
let dac_late = missing
let ready_late = missing
let boost_late = missing
let supply_late = missing
meas tran tail_early avg vtails#branch from=250u to=270u
meas tran tail_late avg vtails#branch from=280u to=300u
meas tran source_early avg vsources#branch from=250u to=270u
meas tran source_late avg vsources#branch from=280u to=300u
meas tran dac_early avg vdac#branch from=250u to=270u
meas tran dac_late avg vdac#branch from=280u to=300u
meas tran ready_late avg v(xbias.ready) from=280u to=300u
meas tran boost_late avg v(xbias.boost_en) from=280u to=300u
meas tran supply_late avg v(vdd) from=280u to=300u
if tail_late eq missing or source_late eq missing or dac_late eq missing or ready_late eq missing or boost_late eq missing or supply_late eq missing
  echo "Error: bias_replicas: a level after wake-up was not measured"
  quit 1
end
if tail_early eq missing or source_early eq missing or dac_early eq missing
  echo "Error: bias_replicas: a current before the last window was not measured"
  quit 1
end

* The bias is up only with ready high and the boost off.
if ready_late lt 0.9 * supply_late
  echo "Error: bias_replicas: ready stays low, so the bias is not up"
  quit 1
end
if boost_late gt 0.1 * supply_late
  echo "Error: bias_replicas: the boost is still on"
  quit 1
end

* unit currents, positive into each replica
let i_tail = -tail_late / 21
let i_source = source_late / 26
let i_dac = -dac_late / 42
if i_tail lt 10e-9 or i_source lt 19e-9 or i_dac lt 0.14e-9
  echo "Error: bias_replicas: a replica carries under a tenth of its current, so its line is down"
  quit 1
end

* Each replica must hold its current within 0.1% over the last 50 us.
let drift = vector(3)
let drift[0] = abs(tail_late / tail_early - 1)
let drift[1] = abs(source_late / source_early - 1)
let drift[2] = abs(dac_late / dac_early - 1)
if vecmax(drift) gt 1e-3
  echo "Error: bias_replicas: a replica current still drifts after 250 us"
  quit 1
end

* figures: the worst copy error of vbn and vbp against 100 nA and 190 nA, then the lines
let tail_error_pct = (i_tail / 100e-9 - 1) * 100
let source_error_pct = (i_source / 190e-9 - 1) * 100
let copy_error_pct = (abs(tail_error_pct) + abs(source_error_pct) + abs(abs(tail_error_pct) - abs(source_error_pct))) / 2
let i_tail_unit_na = i_tail * 1e9
let i_source_unit_na = i_source * 1e9
let i_dac_unit_na = i_dac * 1e9
print copy_error_pct tail_error_pct source_error_pct i_tail_unit_na i_source_unit_na i_dac_unit_na

* levels and cascode margins at the end of the run
let last = length(time) - 1
let vbn_v = v(vbn)[last]
let vbp_from_vdd_v = v(vdd)[last] - v(vbp)[last]
let vbn_casc_v = v(vbn_casc)[last]
let vbp_casc_from_vdd_v = v(vdd)[last] - v(vbp_casc)[last]
let vbn_dac_v = v(vbn_dac)[last]
let ready_v = ready_late
let sink_level_v = (v(sink_a)[last] + v(sink_b)[last]) / 2
let fold_from_vdd_v = v(vdd)[last] - (v(fold_a)[last] + v(fold_b)[last]) / 2
let m2_margin_v = fold_from_vdd_v - abs(@m.xsource_a.xu1.msky130_fd_pr__pfet_01v8[vdsat][last])
print vbn_v vbp_from_vdd_v vbn_casc_v vbp_casc_from_vdd_v vbn_dac_v ready_v sink_level_v fold_from_vdd_v m2_margin_v
.endc
.end
