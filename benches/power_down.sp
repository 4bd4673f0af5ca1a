* kahto power-down with a held integrator
.include $ROOT/src/kahto_ota.spice
.include $ROOT/benches/kit_passives.spice

* supply, reference and trim levels; each macro takes its supply through its own ammeter
vsupply vdd 0 {vdd}
vref vcm_src 0 0.9
rvcm vcm_src vcm 1k
rhigh vdd bit_high 1k
vlow bit_low_src 0 0
rlow bit_low_src bit_low 1k

* pd high from 200 us to 1.2 ms, 10 ns edges through 1 kohm
vpd pd_src 0 pwl(0 0 200u 0 200.01u {vdd} 1200u {vdd} 1200.01u 0)
rpd pd_src pd 1k

* integrator reset until 20 us
vreset reset_src 0 pwl(0 {vdd} 20u {vdd} 20.01u 0)
rreset reset_src reset 1k

* input: a -50 mV differential step from 30 us to 130 us ramps the output to about +50 mV;
* bnull_* shift the drive by each integrator's own null from 19 us on, so its inputs rest there
vstep_p step_p 0 pwl(0 0.9 30u 0.9 30.01u 0.875 130u 0.875 130.01u 0.9)
vstep_n step_n 0 pwl(0 0.9 30u 0.9 30.01u 0.925 130u 0.925 130.01u 0.9)

* Null sample-and-hold, inside the one transient: with the reset closed each integrator's
* inputs stand at its null; the switch tracks that difference onto a hold capacitor until
* 19 us, and the null is applied from 19 us, 1 us before the reset opens. A second
* transient after alter would need a second operating point, and on the kit's input
* resistors that one can run an expression of the resistor model out of range.
vsample sample 0 pwl(0 1 19u 1 19.01u 0)
vapply apply 0 pwl(0 0 19.01u 0 19.02u 1)
.model null_switch sw vt=0.5 vh=0 ron=1k roff=1e16

* integrators at codes -31, 0 and +31
.subckt held_integrator vdd_main sigp sign vcm reset pd sign_pin bits
vammeter vdd_main vdd_pin 0
iref vdd_main iref 1u
xdut vdd_pin 0 inp inn outp outn vcm iref sign_pin bits bits bits bits bits pd kahto_ota
xarm_p sigp inp 0 input_arm
xarm_n sign inn 0 input_arm
xcap_p inp outn reset 0 feedback_cap
xcap_n inn outp reset 0 feedback_cap
cloadp outp 0 1p
cloadn outn 0 1p
.ends held_integrator

btrack_m track_m 0 v = v(xint_m.inp) - v(xint_m.inn)
snull_m track_m hold_m sample 0 null_switch
chold_m hold_m 0 1n
bnull_pm step_p sigp_m v = -0.5 * v(hold_m) * v(apply)
bnull_nm step_n sign_m v = 0.5 * v(hold_m) * v(apply)
rsigp_m sigp_m insp_m 1k
rsign_m sign_m insn_m 1k
xint_m vdd insp_m insn_m vcm reset pd bit_high bit_high held_integrator

btrack_z track_z 0 v = v(xint_z.inp) - v(xint_z.inn)
snull_z track_z hold_z sample 0 null_switch
chold_z hold_z 0 1n
bnull_pz step_p sigp_z v = -0.5 * v(hold_z) * v(apply)
bnull_nz step_n sign_z v = 0.5 * v(hold_z) * v(apply)
rsigp_z sigp_z insp_z 1k
rsign_z sign_z insn_z 1k
xint_z vdd insp_z insn_z vcm reset pd bit_low bit_low held_integrator

btrack_p track_p 0 v = v(xint_p.inp) - v(xint_p.inn)
snull_p track_p hold_p sample 0 null_switch
chold_p hold_p 0 1n
bnull_pp step_p sigp_p v = -0.5 * v(hold_p) * v(apply)
bnull_np step_n sign_p v = 0.5 * v(hold_p) * v(apply)
rsigp_p sigp_p insp_p 1k
rsign_p sign_p insn_p 1k
xint_p vdd insp_p insn_p vcm reset pd bit_low bit_high held_integrator

* unity-gain followers at codes -31 and +31 for the offset across power-down
.subckt follower vdd_main vcm pd sign_pin bits
iref vdd_main iref 1u
xdut vdd_main 0 inp inn outp outn vcm iref sign_pin bits bits bits bits bits pd kahto_ota
rfbp outn inp 1k
rfbn outp inn 1k
cloadp outp 0 1p
cloadn outn 0 1p
.ends follower

xfol_m vdd vcm pd bit_high bit_high follower
xfol_p vdd vcm pd bit_low bit_high follower

.control
* Gear integration: the trapezoidal rule rings on the pd edges and on the supply ammeters
option method=gear
save vdd vcm pd v.xint_m.vammeter#branch v.xint_z.vammeter#branch v.xint_p.vammeter#branch
save xint_m.outp xint_m.outn xint_m.inp xint_m.inn xint_z.outp xint_z.outn xint_z.inp xint_z.inn
save xint_p.outp xint_p.outn xint_p.inp xint_p.inn xfol_m.outp xfol_m.outn xfol_p.outp xfol_p.outn

* null, ramp, hold in power-down, wake up
tran 50n 1400u 0 0.5u
wrdata power_down.txt v(xint_p.outp)-v(xint_p.outn) (v(xint_p.outp)+v(xint_p.outn))/2 v(pd)

* per integrator: held state, kicks after the entry and exit transients, drift, current, wake-up
let missing = -1e30
let worst_kick = 0
let worst_drift = 0
let worst_wake = 0
let worst_idd = 0
let worst_error = 0
let worst_settle = 0
foreach tag m z p
  let vod = v(xint_{$tag}.outp) - v(xint_{$tag}.outn)
  let cm = (v(xint_{$tag}.outp) + v(xint_{$tag}.outn)) / 2
  let idd = v.xint_{$tag}.vammeter#branch
  meas tran vod_before find vod at=199u
  meas tran cm_before find cm at=199u
  meas tran vod_entered find vod at=500u
  meas tran vod_held find vod at=1199u
  meas tran vod_woken find vod at=1350u
  meas tran vod_final find vod at=1400u
  meas tran cm_final find cm at=1400u
  meas tran idd_pd avg idd from=700u to=1200u
  let kick_entry = abs(vod_entered - vod_before) * 1e3
  let kick_exit = abs(vod_woken - vod_held) * 1e3
  let kick = (kick_entry + kick_exit + abs(kick_entry - kick_exit)) / 2
  let drift = abs(vod_held - vod_entered) * 1e3
  let held_error = abs(vod_woken - vod_before) * 1e3
  let idd_na = idd_pd * 1e9

  let settle_error = (abs(vod - vod_final) + abs(cm - cm_final) + abs(abs(vod - vod_final) - abs(cm - cm_final))) / 2
  meas tran settle_peak max settle_error from=1200.01u to=1400u
  if settle_peak lt 1e-3
    let settle = 0
  else
    let settle_last = missing
    meas tran settle_last when settle_error=1e-3 cross=last
    if settle_last lt 1200e-6
      echo "Error: power_down: no crossing of the 1 mV settling band after the exit edge (code $tag)"
      quit 1
    end
    let settle = (settle_last - 1200.01e-6) * 1e6
  end

  let vod_error = abs(vod - vod_before)
  let cm_error = abs(cm - cm_before)
  let wake_error = (vod_error + cm_error + abs(vod_error - cm_error)) / 2
  meas tran wake_peak max wake_error from=1200.01u to=1400u
  meas tran wake_end max wake_error from=1380u to=1400u
  if wake_peak lt 1e-3
    let wake = 0
  else
    if wake_end lt 1e-3
      let wake_last = missing
      meas tran wake_last when wake_error=1e-3 cross=last
      if wake_last lt 1200e-6
        echo "Error: power_down: no crossing of the 1 mV wake-up band after the exit edge (code $tag)"
        quit 1
      end
      let wake = (wake_last - 1200.01e-6) * 1e6
    else
      echo "power_down: code $tag not back within 1 mV of the held state by 200 us after pd fell"
      let wake = 200
    end
  end
  echo "code $tag: kick entry $&kick_entry mV exit $&kick_exit mV, drift $&drift mV, held error $&held_error mV, idd $&idd_na nA, wake $&wake us, settle $&settle us"
  let worst_kick = (worst_kick + kick + abs(worst_kick - kick)) / 2
  let worst_drift = (worst_drift + drift + abs(worst_drift - drift)) / 2
  let worst_wake = (worst_wake + wake + abs(worst_wake - wake)) / 2
  let worst_idd = (worst_idd + idd_na + abs(worst_idd - idd_na)) / 2
  let worst_error = (worst_error + held_error + abs(worst_error - held_error)) / 2
  let worst_settle = (worst_settle + settle + abs(worst_settle - settle)) / 2
end

* offset of the followers before power-down and 100 us after pd fell
let offset_return = 0
foreach tag m p
  let offset = v(xfol_{$tag}.outp) - v(xfol_{$tag}.outn)
  meas tran offset_before find offset at=199u
  meas tran offset_after find offset at=1300u
  let shift = abs(offset_after - offset_before) * 1e3
  echo "follower $tag: offset before $&offset_before V, shift $&shift mV"
  let offset_return = (offset_return + shift + abs(offset_return - shift)) / 2
end

let kick_mv = worst_kick
let hold_drift_mv = worst_drift
let wake_us = worst_wake
let idd_pd_na = worst_idd
let offset_return_mv = offset_return
let held_error_mv = worst_error
let wake_settle_us = worst_settle
print idd_pd_na hold_drift_mv kick_mv held_error_mv wake_us wake_settle_us offset_return_mv
.endc
.end
