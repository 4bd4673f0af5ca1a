* kahto supply current
.include $ROOT/src/kahto_ota.spice

* supply and reference; iref draws from the same supply so the reference branch is counted
vsupply vdd 0 {vdd}
vref vcm_src 0 0.9
rvcm vcm_src vcm 1k
iref vdd iref 1u

* full-scale code, sign 0
vtrim_high trim_high 0 {vdd}
vtrim_low trim_low 0 0
rsign trim_low trim_sign 1k
rt4 trim_high trim4 1k
rt3 trim_high trim3 1k
rt2 trim_high trim2 1k
rt1 trim_high trim1 1k
rt0 trim_high trim0 1k
rpd trim_low pd 1k

xdut vdd 0 inp inn outp outn vcm iref trim_sign trim4 trim3 trim2 trim1 trim0 pd kahto_ota

* unity-gain feedback with the next stage
rfbp outn inp 1k
rfbn outp inn 1k
cloadp outp 0 1p
cloadn outn 0 1p

.control
save vsupply#branch outp outn
tran 100n 100u
meas tran idd_avg avg vsupply#branch from=50u to=100u
let idd_ua = -idd_avg * 1e6
print idd_ua
.endc
.end
