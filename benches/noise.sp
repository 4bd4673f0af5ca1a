* kahto input noise
.include $ROOT/src/kahto_ota.spice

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

xdut vdd 0 inp inn outp outn vcm iref trim_sign trim4 trim3 trim2 trim1 trim0 pd kahto_ota

* next stage
cloadp outp 0 1p
cloadn outn 0 1p

* DC feedback through 1 TH, signal on inp only
lfbp outn inp 1e12
lfbn outp inn 1e12
vinp sigp 0 dc 0 ac 1
vinn sign 0 dc 0
cinp sigp inp 1
cinn sign inn 1

.control
* KLU gives wrong .noise results, so the default sparse solver is used
option sparse
noise v(outp, outn) vinp lin 1 100k 100k
setplot noise1
let vn_nv = inoise_spectrum * 1e9
let freq_khz = frequency / 1e3
print freq_khz vn_nv
.endc
.end
