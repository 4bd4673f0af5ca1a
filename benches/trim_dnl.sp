* kahto_trim adjacent-code steps
.include $ROOT/build/kahto_trim.spice

* The steps are differences of currents near 90 nA, so the default tolerances could leave them 3% of an LSB off.
.option reltol=1e-6 abstol=1e-15

* power the cell with the power-down line held off
vsupply vdd 0 {vdd}
rpd vdd pd_b 1k

* bias vbn_dac from nineteen DAC units at the stack current of kahto_bias
idac vdd vbn_dac 26.5n
xdac_1 vbn_dac vbn_dac 0 0 sky130_fd_pr__nfet_01v8 L=5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xdac_2 vbn_dac vbn_dac 0 0 sky130_fd_pr__nfet_01v8 L=5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xdac_3 vbn_dac vbn_dac 0 0 sky130_fd_pr__nfet_01v8 L=5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xdac_4 vbn_dac vbn_dac 0 0 sky130_fd_pr__nfet_01v8 L=5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xdac_5 vbn_dac vbn_dac 0 0 sky130_fd_pr__nfet_01v8 L=5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xdac_6 vbn_dac vbn_dac 0 0 sky130_fd_pr__nfet_01v8 L=5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xdac_7 vbn_dac vbn_dac 0 0 sky130_fd_pr__nfet_01v8 L=5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xdac_8 vbn_dac vbn_dac 0 0 sky130_fd_pr__nfet_01v8 L=5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xdac_9 vbn_dac vbn_dac 0 0 sky130_fd_pr__nfet_01v8 L=5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xdac_10 vbn_dac vbn_dac 0 0 sky130_fd_pr__nfet_01v8 L=5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xdac_11 vbn_dac vbn_dac 0 0 sky130_fd_pr__nfet_01v8 L=5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xdac_12 vbn_dac vbn_dac 0 0 sky130_fd_pr__nfet_01v8 L=5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xdac_13 vbn_dac vbn_dac 0 0 sky130_fd_pr__nfet_01v8 L=5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xdac_14 vbn_dac vbn_dac 0 0 sky130_fd_pr__nfet_01v8 L=5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xdac_15 vbn_dac vbn_dac 0 0 sky130_fd_pr__nfet_01v8 L=5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xdac_16 vbn_dac vbn_dac 0 0 sky130_fd_pr__nfet_01v8 L=5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xdac_17 vbn_dac vbn_dac 0 0 sky130_fd_pr__nfet_01v8 L=5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xdac_18 vbn_dac vbn_dac 0 0 sky130_fd_pr__nfet_01v8 L=5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xdac_19 vbn_dac vbn_dac 0 0 sky130_fd_pr__nfet_01v8 L=5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1

* hold the cascode gate line and the outputs at their levels in the ac bench at tt
* (over the corners the folding nodes sit 0.33 to 0.39 V under vdd, ref 0.02 to 0.04 V lower, vbn_casc at 1.12 to 1.22 V)
vcasc vbn_casc 0 1.17
vfold_n fold_n 0 {vdd - 0.35}
vfold_p fold_p 0 {vdd - 0.35}
vref ref 0 {vdd - 0.38}

* step the code from -31 to +31 as sign and magnitude bits, each pin behind the 1 kohm of a logic driver
vcode code 0 0
bsign level_sign 0 v = v(code) < -0.5 ? {vdd} : 0
bbit4 level4 0 v = (floor((abs(v(code)) + 0.5) / 16) - 2 * floor((abs(v(code)) + 0.5) / 32)) * {vdd}
bbit3 level3 0 v = (floor((abs(v(code)) + 0.5) / 8) - 2 * floor((abs(v(code)) + 0.5) / 16)) * {vdd}
bbit2 level2 0 v = (floor((abs(v(code)) + 0.5) / 4) - 2 * floor((abs(v(code)) + 0.5) / 8)) * {vdd}
bbit1 level1 0 v = (floor((abs(v(code)) + 0.5) / 2) - 2 * floor((abs(v(code)) + 0.5) / 4)) * {vdd}
bbit0 level0 0 v = (floor(abs(v(code)) + 0.5) - 2 * floor((abs(v(code)) + 0.5) / 2)) * {vdd}
rsign level_sign trim_sign 1k
rt4 level4 trim4 1k
rt3 level3 trim3 1k
rt2 level2 trim2 1k
rt1 level1 trim1 1k
rt0 level0 trim0 1k

xtrim vdd 0 fold_n fold_p ref trim_sign trim4 trim3 trim2 trim1 trim0 vbn_dac vbn_casc pd_b kahto_trim

* operating-point replicas
* Extraction renumbers the devices, so the saturation margins come from top-level replicas, each
* at the gate, drain and bulk voltages of the worst unit of its kind with its source at ground.
* The code units are read at their lowest drain, the compensating units at drain_ref.
bgate_unit replica_unit_g 0 v = v(vbn_dac) - v(xtrim.dac_ground)
bdrain_unit replica_unit_d 0 v = min(min(min(min(v(xtrim.drain0a), v(xtrim.drain0b)), min(v(xtrim.drain1a), v(xtrim.drain1b))),
+ min(min(v(xtrim.drain2a), v(xtrim.drain2b)), min(v(xtrim.drain3a), v(xtrim.drain3b)))),
+ min(v(xtrim.drain4a), v(xtrim.drain4b))) - v(xtrim.dac_ground)
bbulk_unit replica_unit_b 0 v = -v(xtrim.dac_ground)
xreplica_unit replica_unit_d replica_unit_g 0 replica_unit_b sky130_fd_pr__nfet_01v8 L=5 W=2 nf=1 ad=0.58 as=0.58
+ pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
bgate_ref replica_ref_g 0 v = v(vbn_dac) - v(xtrim.ref_ground)
bdrain_ref replica_ref_d 0 v = v(xtrim.drain_ref) - v(xtrim.ref_ground)
bbulk_ref replica_ref_b 0 v = -v(xtrim.ref_ground)
xreplica_ref replica_ref_d replica_ref_g 0 replica_ref_b sky130_fd_pr__nfet_01v8 L=5 W=2 nf=1 ad=0.58 as=0.58
+ pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1

.control
save code fold_n vfold_n#branch vfold_p#branch vref#branch replica_unit_d replica_ref_d
+ xtrim.drain0a xtrim.drain0b xtrim.drain1a xtrim.drain1b xtrim.drain2a xtrim.drain2b
+ xtrim.drain3a xtrim.drain3b xtrim.drain4a xtrim.drain4b xtrim.dac_ground xtrim.ref_ground
+ @m.xreplica_unit.msky130_fd_pr__nfet_01v8[vdsat] @m.xreplica_ref.msky130_fd_pr__nfet_01v8[vdsat]
dc vcode -31 31 1

* check the sweep, so that one stopped early cannot leave a stale or short figure
let points = 0
let points = length(v(code))
if points ne 63
  echo "Error: trim_dnl: the code sweep has $&points points, not the 63 codes from -31 to +31"
  quit 1
end
if abs(v(code)[0] + 31) gt 1e-6 or abs(v(code)[62] - 31) gt 1e-6
  echo "Error: trim_dnl: the code sweep does not run from -31 to +31"
  quit 1
end

* take the differential output current, one LSB for each code
let current_n = -vfold_n#branch
let current_p = -vfold_p#branch
let difference = current_n - current_p
let lsb = (difference[62] - difference[0]) / 62
if lsb le 1e-12
  echo "Error: trim_dnl: the differential current does not rise from code -31 to +31"
  quit 1
end

* compare each adjacent-code step with the mean LSB
let step = (difference[1,62] - difference[0,61]) / lsb
let dnl = step - 1
let dnl_max_lsb = vecmax(abs(dnl))
let step_max_lsb = vecmax(step)
let step_min_lsb = vecmin(step)

* find the lower code of the worst step
let worst_step_code = 0
let index = 0
while index < 62
  if abs(dnl[index]) eq dnl_max_lsb
    let worst_step_code = index - 31
  end
  let index = index + 1
end

* read the totals: 62 half-units on the outputs at every code, 59 on ref
let total = current_n + current_p
let lsb_na = lsb * 1e9
let total_spread_lsb = (vecmax(total) - vecmin(total)) / lsb
let ref_na = mean(-vref#branch) * 1e9
print dnl_max_lsb step_max_lsb step_min_lsb worst_step_code lsb_na total_spread_lsb ref_na

* read the operating point over all codes: unit saturation margins on the replicas, the cascodes'
* drain-source voltage to the folding nodes, and the rise of the switched unit sources
let unit_vds_min_v = vecmin(v(replica_unit_d))
let unit_vdsat_max_v = vecmax(@m.xreplica_unit.msky130_fd_pr__nfet_01v8[vdsat])
let unit_margin_v = vecmin(v(replica_unit_d) - @m.xreplica_unit.msky130_fd_pr__nfet_01v8[vdsat])
let ref_unit_vds_min_v = vecmin(v(replica_ref_d))
let ref_unit_margin_v = vecmin(v(replica_ref_d) - @m.xreplica_ref.msky130_fd_pr__nfet_01v8[vdsat])
let drain_high = v(xtrim.drain0a)
foreach net drain0b drain1a drain1b drain2a drain2b drain3a drain3b drain4a drain4b
  let drain_high = (drain_high + v(xtrim.$net) + abs(drain_high - v(xtrim.$net))) / 2
end
let cascode_vds_min_v = vecmin(v(fold_n) - drain_high)
let source_rise_uv = vecmax((v(xtrim.dac_ground) + v(xtrim.ref_ground) + abs(v(xtrim.dac_ground) - v(xtrim.ref_ground))) / 2) * 1e6
print unit_vds_min_v unit_vdsat_max_v unit_margin_v ref_unit_vds_min_v ref_unit_margin_v
print cascode_vds_min_v source_rise_uv
.endc
.end
