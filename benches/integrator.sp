* kahto integrator with kit passives
.include $ROOT/src/kahto_ota.spice

* kit resistors and capacitors of the integrator
.include $ROOT/benches/kit_passives.spice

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

* reset released at 20 us, 20 mV differential step at 30 us, 10 ns edges through 1 kohm
vreset reset_src 0 pwl(0 {vdd} 20u {vdd} 20.01u 0)
rreset reset_src reset 1k
vsigp sigp_src 0 pwl(0 0.9 30u 0.9 30.01u 0.91)
vsign sign_src 0 pwl(0 0.9 30u 0.9 30.01u 0.89)
rsigp sigp_src sigp 1k
rsign_src sign_src sign 1k

* integrator around kahto_ota
xdut vdd 0 inp inn outp outn vcm iref trim_sign trim4 trim3 trim2 trim1 trim0 pd kahto_ota
xarm_p sigp inp 0 input_arm
xarm_n sign inn 0 input_arm
xcap_p inp outn reset 0 feedback_cap
xcap_n inn outp reset 0 feedback_cap
cloadp outp 0 1p
cloadn outn 0 1p

* same passives around an ideal amplifier with gain 1e5
xarm_pi sigp inp_i 0 input_arm
xarm_ni sign inn_i 0 input_arm
xcap_pi inp_i outn_i reset 0 feedback_cap
xcap_ni inn_i outp_i reset 0 feedback_cap
bideal_p outp_i 0 v = v(vcm) + 0.5e5 * (v(inp_i) - v(inn_i))
bideal_n outn_i 0 v = v(vcm) - 0.5e5 * (v(inp_i) - v(inn_i))
cloadp_i outp_i 0 1p
cloadn_i outn_i 0 1p

.control
save outp outn outp_i outn_i vcm inp inn inp_i
op
print v(inp) v(outp) v(outn) v(inp_i)
tran 200n 1.2m
let vod = v(outp) - v(outn)
let vod_ideal = v(outp_i) - v(outn_i)
let cm_dev = abs((v(outp) + v(outn)) / 2 - v(vcm))

* slope from 0.01 V to 0.1 V of differential output, inside the usable range
meas tran t_start when vod=0.01 rise=1
meas tran t_stop when vod=0.1 rise=1
meas tran t_start_ideal when vod_ideal=0.01 rise=1
meas tran t_stop_ideal when vod_ideal=0.1 rise=1
let slope = 0.09 / (t_stop - t_start)
let slope_ideal = 0.09 / (t_stop_ideal - t_start_ideal)
let ramp_error_signed_pct = 100 * (slope / slope_ideal - 1)
let ramp_error_pct = abs(ramp_error_signed_pct)
let slope_v_per_ms = slope / 1e3
meas tran cm_excursion max cm_dev from=20.5u to=$&t_stop
let cm_excursion_mv = cm_excursion * 1e3
print slope_v_per_ms ramp_error_signed_pct ramp_error_pct cm_excursion_mv
.endc
.end
