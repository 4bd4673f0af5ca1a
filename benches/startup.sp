* kahto start-up from either rail
.include $ROOT/src/kahto_ota.spice

* settled supply and reference shared by the held cases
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

* hold drives: asserted until 2 us, released with a 10 ns edge through 1 kohm
vhold hold_src 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
rhold hold_src hold 1k
vhold_b hold_b_src 0 pwl(0 0 2u 0 2.01u {vdd})
rhold_b hold_b_src hold_b 1k

* case low: outputs held at vss by kit nfet switches
xlow vdd 0 inp_l inn_l outp_l outn_l vcm iref trim_sign trim4 trim3 trim2 trim1 trim0 pd kahto_ota
rfbp_l outn_l inp_l 1k
rfbn_l outp_l inn_l 1k
cloadp_l outp_l 0 1p
cloadn_l outn_l 0 1p
xswp_l outp_l hold 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswn_l outn_l hold 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* case high: outputs held at vdd by kit pfet switches, own reference pin
iref_h vdd iref_h 1u
xhigh vdd 0 inp_h inn_h outp_h outn_h vcm iref_h trim_sign trim4 trim3 trim2 trim1 trim0 pd kahto_ota
rfbp_h outn_h inp_h 1k
rfbn_h outp_h inn_h 1k
cloadp_h outp_h 0 1p
cloadn_h outn_h 0 1p
xswp_h outp_h hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswn_h outn_h hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* case ramp: supply ramped from 0 V over 10 us, no hold
vramp vdd_r 0 pwl(0 0 10u {vdd})
iref_r vdd_r iref_r 1u
vtrim_r trim_low_r 0 0
rpd_r trim_low_r pd_r 1k
xramp vdd_r 0 inp_r inn_r outp_r outn_r vcm iref_r trim_low_r trim_low_r trim_low_r trim_low_r trim_low_r trim_low_r pd_r kahto_ota
rfbp_r outn_r inp_r 1k
rfbn_r outp_r inn_r 1k
cloadp_r outp_r 0 1p
cloadn_r outn_r 0 1p

* integrator cases: reset switches across the capacitors stay closed, outputs held at a rail
.include $ROOT/benches/kit_passives.spice
vin_src in_src 0 0.9
rin_src in_src in_cm 1k

iref_il vdd iref_il 1u
xint_l vdd 0 inp_il inn_il outp_il outn_il vcm iref_il trim_sign trim4 trim3 trim2 trim1 trim0 pd kahto_ota
xarm_pl in_cm inp_il 0 input_arm
xarm_nl in_cm inn_il 0 input_arm
xcap_pl inp_il outn_il vdd 0 feedback_cap
xcap_nl inn_il outp_il vdd 0 feedback_cap
cloadp_il outp_il 0 1p
cloadn_il outn_il 0 1p
xswp_il outp_il hold 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswn_il outn_il hold 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

iref_ih vdd iref_ih 1u
xint_h vdd 0 inp_ih inn_ih outp_ih outn_ih vcm iref_ih trim_sign trim4 trim3 trim2 trim1 trim0 pd kahto_ota
xarm_ph in_cm inp_ih 0 input_arm
xarm_nh in_cm inn_ih 0 input_arm
xcap_ph inp_ih outn_ih vdd 0 feedback_cap
xcap_nh inn_ih outp_ih vdd 0 feedback_cap
cloadp_ih outp_ih 0 1p
cloadn_ih outn_ih 0 1p
xswp_ih outp_ih hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswn_ih outn_ih hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
save vdd vdd_r vcm outp_l outn_l outp_h outn_h outp_r outn_r outp_il outn_il outp_ih outn_ih
* Cap the internal step at 100 ns: the 10 ns default tripled the run time and moved no settling time by more than 0.03 us.
tran 10n 60u 0 100n
let cm_low = abs((v(outp_l) + v(outn_l)) / 2 - v(vcm))
let cm_high = abs((v(outp_h) + v(outn_h)) / 2 - v(vcm))
let cm_ramp = abs((v(outp_r) + v(outn_r)) / 2 - v(vcm))
let cm_int_low = abs((v(outp_il) + v(outn_il)) / 2 - v(vcm))
let cm_int_high = abs((v(outp_ih) + v(outn_ih)) / 2 - v(vcm))

* held levels just before release, in mV from their rails
meas tran held_low_p find v(outp_l) at=1.99u
meas tran held_low_n find v(outn_l) at=1.99u
meas tran held_high_p find v(outp_h) at=1.99u
meas tran held_high_n find v(outn_h) at=1.99u
meas tran supply_held find v(vdd) at=1.99u
let held_low_mv = 1e3 * (held_low_p + held_low_n + abs(held_low_p - held_low_n)) / 2
let high_p = supply_held - held_high_p
let high_n = supply_held - held_high_n
let held_high_mv = 1e3 * (high_p + high_n + abs(high_p - high_n)) / 2
print held_low_mv held_high_mv

* settling: last time the common mode leaves the 10 mV band, counted from release;
* a case that never settles has no crossing, which the end values below catch
meas tran last_low when cm_low=0.01 cross=last
meas tran last_high when cm_high=0.01 cross=last
meas tran last_ramp when cm_ramp=0.01 cross=last
meas tran end_low find cm_low at=60u
meas tran end_high find cm_high at=60u
meas tran end_ramp find cm_ramp at=60u
meas tran last_int_low when cm_int_low=0.01 cross=last
meas tran last_int_high when cm_int_high=0.01 cross=last
meas tran end_int_low find cm_int_low at=60u
meas tran end_int_high find cm_int_high at=60u
meas tran held_int_low_p find v(outp_il) at=1.99u
meas tran held_int_low_n find v(outn_il) at=1.99u
meas tran held_int_high_p find v(outp_ih) at=1.99u
meas tran held_int_high_n find v(outn_ih) at=1.99u
let held_int_low_mv = 1e3 * (held_int_low_p + held_int_low_n + abs(held_int_low_p - held_int_low_n)) / 2
let int_high_p = supply_held - held_int_high_p
let int_high_n = supply_held - held_int_high_n
let held_int_high_mv = 1e3 * (int_high_p + int_high_n + abs(int_high_p - int_high_n)) / 2
print held_int_low_mv held_int_high_mv

* A hold more than 50 mV off its rail voids the case, so its figure is not printed.
if held_low_mv lt 50
  if end_low lt 0.01
    let settle_low_us = (last_low - 2.01e-6) * 1e6
    print settle_low_us
  else
    echo "low case: the common mode has not settled by 60 us, so the whole window is printed"
    let settle_low_us = (60e-6 - 2.01e-6) * 1e6
    print settle_low_us
  end
else
  echo "low case: the held level is more than 50 mV from vss"
end
if held_high_mv lt 50
  if end_high lt 0.01
    let settle_high_us = (last_high - 2.01e-6) * 1e6
    print settle_high_us
  else
    echo "high case: the common mode has not settled by 60 us, so the whole window is printed"
    let settle_high_us = (60e-6 - 2.01e-6) * 1e6
    print settle_high_us
  end
else
  echo "high case: the held level is more than 50 mV from vdd"
end
if held_int_low_mv lt 50
  if end_int_low lt 0.01
    let settle_int_low_us = (last_int_low - 2.01e-6) * 1e6
    print settle_int_low_us
  else
    echo "integrator low case: the common mode has not settled by 60 us, so the whole window is printed"
    let settle_int_low_us = (60e-6 - 2.01e-6) * 1e6
    print settle_int_low_us
  end
else
  echo "integrator low case: the held level is more than 50 mV from vss"
end
if held_int_high_mv lt 50
  if end_int_high lt 0.01
    let settle_int_high_us = (last_int_high - 2.01e-6) * 1e6
    print settle_int_high_us
  else
    echo "integrator high case: the common mode has not settled by 60 us, so the whole window is printed"
    let settle_int_high_us = (60e-6 - 2.01e-6) * 1e6
    print settle_int_high_us
  end
else
  echo "integrator high case: the held level is more than 50 mV from vdd"
end
if end_ramp lt 0.01
  let settle_ramp_us = last_ramp * 1e6
  print settle_ramp_us
else
  echo "ramp case: the common mode has not settled by 60 us, so the whole window is printed"
  let settle_ramp_us = 60
  print settle_ramp_us
end
.endc
.end
