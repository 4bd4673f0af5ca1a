* kahto vbp diode loop
.include $ROOT/build/kahto_bias_vbp_split.spice

* Copy of kahto_ota on the split bias cell, for the loop probe. The gate line keeps the
* vbp port of kahto_bias and reaches the other cells as vbp_load.
* A test keeps it equal to src/kahto_ota.spice apart from that split.
.subckt kahto_ota_vbpprobe vdd vss inp inn outp outn vcm iref trim_sign trim4 trim3 trim2 trim1 trim0 pd vbp_drive vbp_load boost_en boost_gate
xbias vdd vss iref vbn vbp_load vbn_casc vbp_casc vbn_dac pd pd_b vbp_drive boost_en boost_gate kahto_bias_vbp_split
xpair inp inn fold_n fold_p tail vss kahto_pair
xfold vdd vss fold_n fold_p outn outp tail cmfb vbn vbp_load vbn_casc vbp_casc kahto_fold
xquad outp outn vcm sense ref tail1 tail2 vss kahto_cmfb_quad
xcmfb vdd vss sense ref cmfb tail1 tail2 vbn vbp_load vbp_casc vbn_casc pd kahto_cmfb
xtrim vdd vss fold_n fold_p ref trim_sign trim4 trim3 trim2 trim1 trim0 vbn_dac vbn_casc pd_b kahto_trim
.ends kahto_ota_vbpprobe

* supply, reference and trim pins at code zero
vsupply vdd 0 {vdd}
vref vcm_src 0 0.9
rvcm vcm_src vcm 1k
iref vdd iref 1u
vtrim trim_low 0 0
rsign trim_low trim_sign 1k
rt4 trim_low trim4 1k
rt3 trim_low trim3 1k
rt2 trim_low trim2 1k
rt1 trim_low trim1 1k
rt0 trim_low trim0 1k
rpd trim_low pd 1k

xdut vdd 0 inp inn outp outn vcm iref trim_sign trim4 trim3 trim2 trim1 trim0 pd vbp_drive vbp_load boost_en boost_gate
+ kahto_ota_vbpprobe

* boost switch gate on the NOR output; the boost case moves it to vdd
rgate_nor boost_en boost_gate 1
rgate_vdd vdd boost_gate 1e12

* next stage
cloadp outp 0 1p
cloadn outn 0 1p

* DC feedback through 1 TH, with the inputs at ac zero
lfbp outn inp 1e12
lfbn outp inn 1e12
cinp inp 0 1
cinn inn 0 1

* Tian probe: vprobe in series from driver (Mp_casc, Mp_sink_casc, Mboost_switch drains) to
* load (the vbp gate line), iprobe into the driver side
vprobe vbp_load vbp_drive dc 0 ac 0
iprobe 0 vbp_drive dc 0 ac 0

* operating-point replicas
* Extraction renumbers the devices of kahto_bias and splits the wide ones into fingers, so each
* margin is read from a top-level replica of one unit or finger, the same kit device and size as
* the extracted one. Its gate, drain and bulk sit on ideal copies of the real unit's V_GS, V_DS
* and V_BS, taken from named nets, with its source at ground, so it loads no node of the loop.
* A driver's drain is vbp_drive, which the probe holds at the gate line at DC.

* Mp_diode, one of three units
egate_diode replica_diode_g 0 vbp_load vdd 1
edrain_diode replica_diode_d 0 xdut.xbias.pd_mid vdd 1
ebulk_diode replica_diode_b 0 vdd vdd 1
xreplica_diode replica_diode_d replica_diode_g 0 replica_diode_b sky130_fd_pr__pfet_01v8 w=2 l=14
+ ad=0.58 pd=4.58 as=0.58 ps=4.58

* Mp_casc, one of three fingers
egate_casc replica_casc_g 0 xdut.vbp_casc xdut.xbias.pd_mid 1
edrain_casc replica_casc_d 0 vbp_drive xdut.xbias.pd_mid 1
ebulk_casc replica_casc_b 0 vdd xdut.xbias.pd_mid 1
xreplica_casc replica_casc_d replica_casc_g 0 replica_casc_b sky130_fd_pr__pfet_01v8_lvt w=9 l=6
+ ad=2.61 pd=18.58 as=2.61 ps=18.58

* Mp_sink, one of six units
egate_sink replica_sink_g 0 xdut.vbn 0 1
edrain_sink replica_sink_d 0 xdut.xbias.vbp_sink 0 1
ebulk_sink replica_sink_b 0 0 0 1
xreplica_sink replica_sink_d replica_sink_g 0 replica_sink_b sky130_fd_pr__nfet_01v8 w=2 l=5
+ ad=0.58 pd=4.58 as=0.58 ps=4.58

* Mp_sink_casc, one of eight fingers
egate_sink_casc replica_sink_casc_g 0 xdut.vbn xdut.xbias.vbp_sink 1
edrain_sink_casc replica_sink_casc_d 0 vbp_drive xdut.xbias.vbp_sink 1
ebulk_sink_casc replica_sink_casc_b 0 0 xdut.xbias.vbp_sink 1
xreplica_sink_casc replica_sink_casc_d replica_sink_casc_g 0 replica_sink_casc_b sky130_fd_pr__nfet_01v8_lvt w=5 l=1
+ ad=1.45 pd=10.58 as=1.45 ps=10.58

* Mboost, one of twelve units
egate_boost replica_boost_g 0 xdut.vbn 0 1
edrain_boost replica_boost_d 0 xdut.xbias.boost 0 1
ebulk_boost replica_boost_b 0 0 0 1
xreplica_boost replica_boost_d replica_boost_g 0 replica_boost_b sky130_fd_pr__nfet_01v8 w=2 l=5
+ ad=0.58 pd=4.58 as=0.58 ps=4.58

* Mboost_switch
egate_switch replica_switch_g 0 boost_gate xdut.xbias.boost 1
edrain_switch replica_switch_d 0 vbp_drive xdut.xbias.boost 1
ebulk_switch replica_switch_b 0 0 xdut.xbias.boost 1
xreplica_switch replica_switch_d replica_switch_g 0 replica_switch_b sky130_fd_pr__nfet_01v8 w=2 l=0.5
+ ad=0.58 pd=4.58 as=0.58 ps=4.58

.control
set units=degrees

* Run the loop with the boost off, then with the boost switch closed as during wake-up.
* Results cross from each analysis plot to the const plot as variables.
* A measure that finds nothing leaves its name unset, and ngspice then reads a
* stale const vector of that name or computes on, so each result is preset in
* its own plot to a value no measure returns and the run stops if it is still there.
setplot const
let missing = -1e30
let gain = vector(2)
let ugf = vector(2)
let margin = vector(2)
let headroom = vector(2)
let vbp_level = vector(2)
let boost = 0
while boost lt 2
  if boost eq 1
    alter rgate_nor = 1e12
    alter rgate_vdd = 1
    set case = "boost on"
  else
    set case = "boost off"
  end

  * operating point of the loop devices
  * ngspice gives a PMOS the signs of an NMOS, so vds - vdsat is the margin of either type.
  op
  let diode_v = @m.xreplica_diode.msky130_fd_pr__pfet_01v8[vds] - @m.xreplica_diode.msky130_fd_pr__pfet_01v8[vdsat]
  let casc_v = @m.xreplica_casc.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xreplica_casc.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  let sink_v = @m.xreplica_sink.msky130_fd_pr__nfet_01v8[vds] - @m.xreplica_sink.msky130_fd_pr__nfet_01v8[vdsat]
  let sink_casc_v = @m.xreplica_sink_casc.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xreplica_sink_casc.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let boost_unit_v = @m.xreplica_boost.msky130_fd_pr__nfet_01v8[vds] - @m.xreplica_boost.msky130_fd_pr__nfet_01v8[vdsat]
  let switch_v = @m.xreplica_switch.msky130_fd_pr__nfet_01v8[vds] - @m.xreplica_switch.msky130_fd_pr__nfet_01v8[vdsat]
  * current of the three diode units
  let diode_na = @m.xreplica_diode.msky130_fd_pr__pfet_01v8[id] * 3e9
  echo "vbp_loop: $case"
  print v(vbp_load) v(xdut.xbias.pd_mid) v(xdut.vbp_casc) v(xdut.xbias.vbp_sink) v(xdut.xbias.boost) v(boost_gate)
  print diode_na diode_v casc_v sink_v sink_casc_v boost_unit_v switch_v

  * smallest margin, with the boost units only while they feed the node and without the switch, which is closed in triode
  let worst = (diode_v + casc_v - abs(diode_v - casc_v)) / 2
  let worst = (worst + sink_v - abs(worst - sink_v)) / 2
  let worst = (worst + sink_casc_v - abs(worst - sink_casc_v)) / 2
  if boost eq 1
    let worst = (worst + boost_unit_v - abs(worst - boost_unit_v)) / 2
  end
  let vbp_now = v(vbp_load)
  set worst_text = "$&worst"
  set vbp_text = "$&vbp_now"

  * loop gain, voltage injection
  alter @iprobe[acmag] = 0
  alter @vprobe[acmag] = 1
  ac dec 40 0.1 1e9
  let tv = -v(vbp_drive) / v(vbp_load)
  set voltage_plot = $curplot

  * loop gain, current injection, combined after Middlebrook
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 40 0.1 1e9
  let il = -i(vprobe)
  let ti = (1 - il) / il
  let tv_copy = {$voltage_plot}.tv
  let tloop = (tv_copy * ti - 1) / (tv_copy + ti + 2)
  let gain_low = missing
  let ugf_loop = missing
  let phase_loop = missing
  meas ac gain_low find vdb(tloop) at=0.1
  meas ac ugf_loop when vdb(tloop)=0 fall=1
  meas ac phase_loop find vp(tloop) when vdb(tloop)=0 fall=1
  if gain_low eq missing
    echo "Error: vbp_loop: gain_low found no loop gain at 0.1 Hz, $case"
    quit 1
  end
  if ugf_loop eq missing
    echo "Error: vbp_loop: ugf_loop found no 0 dB crossing of the loop gain, $case"
    quit 1
  end
  if phase_loop eq missing
    echo "Error: vbp_loop: phase_loop found no 0 dB crossing of the loop gain, $case"
    quit 1
  end
  set gain_text = "$&gain_low"
  set ugf_text = "$&ugf_loop"
  set phase_text = "$&phase_loop"

  setplot const
  let gain[boost] = $gain_text
  let ugf[boost] = $ugf_text / 1e3
  let margin[boost] = 180 + $phase_text
  let headroom[boost] = $worst_text
  let vbp_level[boost] = $vbp_text
  let boost = boost + 1
end

* boost off, then on
let gain_db = gain[0]
let ugf_khz = ugf[0]
let pm_deg = margin[0]
let sat_margin_v = headroom[0]
let vbp_v = vbp_level[0]
let gain_boost_db = gain[1]
let ugf_boost_khz = ugf[1]
let pm_boost_deg = margin[1]
let sat_margin_boost_v = headroom[1]
let vbp_boost_v = vbp_level[1]
print gain_db ugf_khz pm_deg sat_margin_v vbp_v
print gain_boost_db ugf_boost_khz pm_boost_deg sat_margin_boost_v vbp_boost_v
.endc
.end
