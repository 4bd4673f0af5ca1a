* kahto power-up with the trim reference
.include $ROOT/src/kahto_ota.spice

* supply ramped from 0 V over 10 us, reference and trim pins from the start
vsupply vdd 0 pwl(0 0 10u {vdd})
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

xdut vdd 0 inp inn outp outn vcm iref trim_sign trim4 trim3 trim2 trim1 trim0 pd kahto_ota

* unity-gain feedback with the next stage
rfbp outn inp 1k
rfbn outp inn 1k
cloadp outp 0 1p
cloadn outn 0 1p

.control
save outp outn vcm xdut.vbn_dac
tran 100n 300u
let cm_dev = abs((v(outp) + v(outn)) / 2 - v(vcm))
let dac_final = v(xdut.vbn_dac)[length(cm_dev) - 1]
let dac_dev = abs(v(xdut.vbn_dac) / dac_final - 1)

* last time each leaves its band; a run that has not settled by 250 us has no crossing after it
meas tran last_cm when cm_dev=0.001 cross=last
meas tran last_dac when dac_dev=0.01 cross=last
meas tran end_cm max cm_dev from=250u to=300u
meas tran end_dac max dac_dev from=250u to=300u
if end_cm lt 0.001
  if end_dac lt 0.01
    let settle_fine_us = last_cm * 1e6
    let dac_settle_us = last_dac * 1e6
    print settle_fine_us dac_settle_us
  else
    echo "power-up: vbn_dac has not settled within 1% by 250 us"
  end
else
  echo "power-up: the output common mode has not settled within 1 mV by 250 us"
end
.endc
.end
