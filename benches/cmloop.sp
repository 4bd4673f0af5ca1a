* kahto common-mode loop
.include $ROOT/src/kahto_ota.spice

* Copy of kahto_ota with the cmfb net split at the input of the sinks M5a/b, for the loop probe.
* A test keeps it equal to src/kahto_ota.spice apart from that split.
.subckt kahto_ota_cmprobe vdd vss inp inn outp outn vcm iref trim_sign trim4 trim3 trim2 trim1 trim0 pd cmfb_drive cmfb_load
xbias vdd vss iref vbn vbp vbn_casc vbp_casc vbn_dac pd pd_b kahto_bias
xpair inp inn fold_n fold_p tail vss kahto_pair
xfold vdd vss fold_n fold_p outn outp tail cmfb_load vbn vbp vbn_casc vbp_casc kahto_fold
xquad outp outn vcm sense ref tail1 tail2 vss kahto_cmfb_quad
xcmfb vdd vss sense ref cmfb_drive tail1 tail2 vbn vbp vbp_casc vbn_casc pd kahto_cmfb
xtrim vdd vss fold_n fold_p ref trim_sign trim4 trim3 trim2 trim1 trim0 vbn_dac vbn_casc pd_b kahto_trim
.ends kahto_ota_cmprobe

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

xdut vdd 0 inp inn outp outn vcm iref trim_sign trim4 trim3 trim2 trim1 trim0 pd cmfb_drive cmfb_load kahto_ota_cmprobe

* next stage
cloadp outp 0 1p
cloadn outn 0 1p

* DC feedback through 1 TH; vodset shifts the differential output for the swing case
lfbp outn fbp 1e12
vodset fbp inp dc 0
lfbn outp inn 1e12
vinp sigp 0 dc 0 ac 0.5
vinn sign 0 dc 0 ac -0.5
cinp sigp inp 1
cinn sign inn 1

* Tian probe: vprobe in series from driver (M8, M10) to load (M5a/b gates), iprobe into the driver side
vprobe cmfb_load cmfb_drive dc 0 ac 0
iprobe 0 cmfb_drive dc 0 ac 0

.control
set units=degrees

* headroom from the operating point
op
let drain_low = (v(xdut.sense) + v(xdut.ref) - abs(v(xdut.sense) - v(xdut.ref))) / 2
let tail_high = (v(xdut.tail1) + v(xdut.tail2) + abs(v(xdut.tail1) - v(xdut.tail2))) / 2
let m9_margin_v = drain_low - tail_high
let out_cm_v = (v(outp) + v(outn)) / 2
print m9_margin_v out_cm_v

* Run both loops at Vod = 0, then at the ends of the usable range, +0.1 V and -0.1 V.
* Results cross from each analysis plot to the const plot as variables.
* A measure that finds nothing leaves its name unset, and ngspice then reads a
* stale const vector of that name or computes on, so each result is preset in
* its own plot to a value no measure returns and the run stops if it is still there.
setplot const
let missing = -1e30
let vod_points = vector(3)
let vod_points[1] = 0.1
let vod_points[2] = -0.1
let ratio = vector(3)
let margin = vector(3)
let point = 0
while point lt 3
  let vod_now = vod_points[point]
  alter vodset dc = $&vod_now

  * differential loop
  alter @vinp[acmag] = 0.5
  alter @vinn[acmag] = -0.5
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 0
  ac dec 40 10 1e9
  let adiff = (v(outp) - v(outn)) / (v(inp) - v(inn))
  let ugf_dm = missing
  let phase_dm = missing
  meas ac ugf_dm when vdb(adiff)=0 fall=1
  meas ac phase_dm find vp(adiff) when vdb(adiff)=0 fall=1
  if ugf_dm eq missing
    echo "Error: cmloop: ugf_dm found no 0 dB crossing of the differential gain at Vod = $&vod_now V"
    quit 1
  end
  if phase_dm eq missing
    echo "Error: cmloop: phase_dm found no 0 dB crossing of the differential gain at Vod = $&vod_now V"
    quit 1
  end
  set ugf_dm_text = "$&ugf_dm"
  set phase_dm_text = "$&phase_dm"

  * common-mode loop, voltage injection
  alter @vinp[acmag] = 0
  alter @vinn[acmag] = 0
  alter @vprobe[acmag] = 1
  ac dec 40 10 1e9
  let tv = -v(cmfb_drive) / v(cmfb_load)
  set voltage_plot = $curplot

  * common-mode loop, current injection, combined after Middlebrook
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 40 10 1e9
  let il = -i(vprobe)
  let ti = (1 - il) / il
  let tv_copy = {$voltage_plot}.tv
  let tcm = (tv_copy * ti - 1) / (tv_copy + ti + 2)
  let ugf_cm = missing
  let phase_cm = missing
  meas ac ugf_cm when vdb(tcm)=0 fall=1
  meas ac phase_cm find vp(tcm) when vdb(tcm)=0 fall=1
  if ugf_cm eq missing
    echo "Error: cmloop: ugf_cm found no 0 dB crossing of the common-mode loop gain at Vod = $&vod_now V"
    quit 1
  end
  if phase_cm eq missing
    echo "Error: cmloop: phase_cm found no 0 dB crossing of the common-mode loop gain at Vod = $&vod_now V"
    quit 1
  end
  set ugf_cm_text = "$&ugf_cm"
  set phase_cm_text = "$&phase_cm"

  setplot const
  let ratio[point] = $ugf_cm_text / $ugf_dm_text
  let margin[point] = 180 + $phase_cm_text
  if point eq 0
    let ugf_dm_mhz = $ugf_dm_text / 1e6
    let ugf_cm_mhz = $ugf_cm_text / 1e6
    let pm_dm_deg = 180 + $phase_dm_text
    print ugf_dm_mhz ugf_cm_mhz pm_dm_deg
  end
  let point = point + 1
end

* figures at Vod = 0, and the worse end of the usable range
let ugf_ratio = ratio[0]
let pm_deg = margin[0]
let ugf_ratio_swing = vecmin(ratio[1,2])
let pm_deg_swing = vecmin(margin[1,2])
print ugf_ratio pm_deg ugf_ratio_swing pm_deg_swing
.endc
.end
