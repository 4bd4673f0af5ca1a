* kahto short power-down
.include $ROOT/src/kahto_ota.spice
.include $ROOT/benches/kit_passives.spice

* supply, reference and full-scale code +31; the macro takes its supply through an ammeter
vsupply vdd 0 {vdd}
vammeter vdd vdd_pin 0
iref vdd iref 1u
vref vcm_src 0 0.9
rvcm vcm_src vcm 1k
rhigh vdd bit_high 1k
vlow bit_low_src 0 0
rlow bit_low_src bit_low 1k

* pd high from 150 us to 450 us, 10 ns edges through 1 kohm
vpd pd_src 0 pwl(0 0 150u 0 150.01u {vdd} 450u {vdd} 450.01u 0)
rpd pd_src pd 1k

* integrator reset until 20 us, then a 50 mV differential step from 30 us to 110 us;
* vnull_* is set from the reset phase so the inputs rest at the amplifier's own null
vreset reset_src 0 pwl(0 {vdd} 20u {vdd} 20.01u 0)
rreset reset_src reset 1k
vstep_p step_p 0 pwl(0 0.9 30u 0.9 30.01u 0.925 110u 0.925 110.01u 0.9)
vstep_n step_n 0 pwl(0 0.9 30u 0.9 30.01u 0.875 110u 0.875 110.01u 0.9)
vnull_p step_p sigp dc 0
vnull_n step_n sign dc 0
rsigp sigp insp 1k
rsign sign insn 1k

xdut vdd_pin 0 inp inn outp outn vcm iref bit_low bit_high bit_high bit_high bit_high bit_high pd kahto_ota
* ideal 20 Mohm arms: on some mismatch samples the expression of the kit's res_xhigh_po ran out of
* range during the operating point, and the arms are the integrator's, outside the macro
rarm_p insp inp 20meg
rarm_n insn inn 20meg
xcap_p inp outn reset 0 feedback_cap
xcap_n inn outp reset 0 feedback_cap
cloadp outp 0 1p
cloadn outn 0 1p

* unity-gain follower at code +31 for the offset across power-down, on the supply outside the ammeter
ifollower vdd follower_iref 1u
xfollower vdd 0 follower_inp follower_inn follower_outp follower_outn vcm follower_iref bit_low bit_high bit_high bit_high bit_high bit_high pd kahto_ota
rfollower_p follower_outn follower_inp 1k
rfollower_n follower_outp follower_inn 1k
cfollower_p follower_outp 0 1p
cfollower_n follower_outn 0 1p

.control
* Gear integration: the trapezoidal rule rings on the pd edges and on the supply ammeter
option method=gear
save outp outn inp inn pd vammeter#branch follower_outp follower_outn

* find the null: with the reset closed the inputs settle where the output stands still
tran 50n 19u
let null_v = v(inp) - v(inn)
let half = null_v[length(null_v) - 1] / 2
let minus = -half
let null_uv = 2e6 * half
print null_uv
alter vnull_p dc = $&minus
alter vnull_n dc = $&half

* ramp, hold in power-down, wake up
tran 50n 600u 0 0.5u
let vod = v(outp) - v(outn)
let cm = (v(outp) + v(outn)) / 2
let idd = vammeter#branch
wrdata power_down_short.txt vod cm v(pd)

* held values before power-down, after the entry transient and before the exit edge
meas tran vod_before find vod at=149u
meas tran cm_before find cm at=149u
meas tran vod_entered find vod at=300u
meas tran vod_held find vod at=449u
meas tran vod_woken find vod at=580u
meas tran vod_final find vod at=600u
meas tran cm_final find cm at=600u
meas tran idd_pd avg idd from=300u to=450u
let idd_pd_na = idd_pd * 1e9
let kick_entry_mv = abs(vod_entered - vod_before) * 1e3
let kick_exit_mv = abs(vod_woken - vod_held) * 1e3
let kick_mv = (kick_entry_mv + kick_exit_mv + abs(kick_entry_mv - kick_exit_mv)) / 2
let hold_drift_mv = abs(vod_held - vod_entered) * 1e3
let held_error_mv = abs(vod_woken - vod_before) * 1e3
let vod_before_mv = vod_before * 1e3
print vod_before_mv idd_pd_na kick_entry_mv kick_exit_mv kick_mv hold_drift_mv held_error_mv

* offset of the follower before power-down and 100 us after pd fell
let offset = v(follower_outp) - v(follower_outn)
meas tran offset_before find offset at=149u
meas tran offset_after find offset at=550u
let offset_return_mv = abs(offset_after - offset_before) * 1e3
print offset_return_mv

* settling of the bias alone: last time either output figure leaves 1 mV of its final value
let settle_error = (abs(vod - vod_final) + abs(cm - cm_final) + abs(abs(vod - vod_final) - abs(cm - cm_final))) / 2
let missing = -1e30
let settle_last = missing
meas tran settle_peak max settle_error from=450.01u to=600u
if settle_peak lt 1e-3
  let wake_settle_us = 0
else
  meas tran settle_last when settle_error=1e-3 cross=last
  if settle_last lt 450e-6
    echo "Error: power_down_short: no crossing of the 1 mV settling band after the exit edge"
    quit 1
  end
  let wake_settle_us = (settle_last - 450.01e-6) * 1e6
end
print wake_settle_us

* wake-up: last time either output figure leaves 1 mV of its value before power-down
let vod_error = abs(vod - vod_before)
let cm_error = abs(cm - cm_before)
let wake_error = (vod_error + cm_error + abs(vod_error - cm_error)) / 2
meas tran wake_peak max wake_error from=450.01u to=600u
meas tran wake_end max wake_error from=580u to=600u
if wake_peak lt 1e-3
  let wake_us = 0
  print wake_us
else
  if wake_end lt 1e-3
    let wake_last = missing
    meas tran wake_last when wake_error=1e-3 cross=last
    if wake_last lt 450e-6
      echo "Error: power_down_short: no crossing of the 1 mV wake-up band after the exit edge"
      quit 1
    end
    let wake_us = (wake_last - 450.01e-6) * 1e6
    print wake_us
  else
    echo "power_down_short: not back within 1 mV of the held state by 130 us after pd fell, so the whole window is printed"
    let wake_us = 150
    print wake_us
  end
end
.endc
.end
