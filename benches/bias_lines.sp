* kahto bias lines
* It reads devices of kahto_bias, kahto_cmfb and kahto_fold by their schematic names, so it runs on the
* schematic only: signoff sim reports/kahto.toml bias_lines --corner CORNER --schematic
.include $ROOT/src/kahto_ota.spice

* supply, reference and trim pins at code zero, pd low through 1 kohm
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

* unity-gain feedback with the next stage
rfbp outn inp 1k
rfbn outp inn 1k
cloadp outp 0 1p
cloadn outn 0 1p

* one AC probe per line
ivbn 0 xdut.vbn dc 0 ac 0
ivbp 0 xdut.vbp dc 0 ac 0
ivbn_casc 0 xdut.vbn_casc dc 0 ac 0
ivbp_casc 0 xdut.vbp_casc dc 0 ac 0
ivbn_dac 0 xdut.vbn_dac dc 0 ac 0

.control
op

* take each feed from its diode, the pin current for vbn
let i_vbn = 1e-6
let i_vbp = 3 * abs(@m.xdut.xbias.xmp_diode_1.msky130_fd_pr__pfet_01v8[id])
let i_vbn_casc = abs(@m.xdut.xbias.xmnc_1.msky130_fd_pr__nfet_01v8[id])
let i_vbp_casc = abs(@m.xdut.xbias.xmpc_diode.msky130_fd_pr__pfet_01v8_lvt[id])
let i_vbn_dac = 19 * abs(@m.xdut.xbias.xmdac_1.msky130_fd_pr__nfet_01v8[id])
let i_cmfb = 2 * abs(@m.xdut.xcmfb.xm10_1.msky130_fd_pr__nfet_01v8[id])

* measure each level from the rail the line starts at
let v_vbn = v(xdut.vbn)
let v_vbp = v(vdd) - v(xdut.vbp)
let v_vbn_casc = v(xdut.vbn_casc)
let v_vbp_casc = v(vdd) - v(xdut.vbp_casc)
let v_vbn_dac = v(xdut.vbn_dac)
let v_cmfb = v(xdut.cmfb)

* read g at 10 Hz and C at 100 kHz from the admittance the line sees
foreach line vbn vbp vbn_casc vbp_casc vbn_dac
  alter i$line ac = 1
  ac dec 1 10 100k
  let y = 1 / v(xdut.$line)
  let g_us_$line = real(y[0]) * 1e6
  let c_ff_$line = imag(y[4]) / (2 * 3.14159265358979 * 100e3) * 1e15
  let i_na_$line = op1.i_$line * 1e9
  let v_mv_$line = op1.v_$line * 1e3
  let charge_us_$line = c_ff_$line * 1e-15 * v_mv_$line * 1e-3 / (i_na_$line * 1e-9) * 1e6
  let tau_us_$line = c_ff_$line * 1e-15 / (g_us_$line * 1e-6) * 1e6
  print c_ff_$line g_us_$line i_na_$line v_mv_$line charge_us_$line tau_us_$line
  alter i$line ac = 0
end

* take cmfb from its gates and diode, because the common-mode loop sets its admittance
setplot op1
let c_ff_cmfb = (6 * @m.xdut.xfold.xm5a_1.msky130_fd_pr__nfet_01v8[cgg] + 2 * @m.xdut.xcmfb.xm10_1.msky130_fd_pr__nfet_01v8[cgg]) * 1e15
let g_us_cmfb = 2 * @m.xdut.xcmfb.xm10_1.msky130_fd_pr__nfet_01v8[gm] * 1e6
let i_na_cmfb = i_cmfb * 1e9
let v_mv_cmfb = v_cmfb * 1e3
let charge_us_cmfb = c_ff_cmfb * 1e-15 * v_cmfb / i_cmfb * 1e6
let tau_us_cmfb = c_ff_cmfb * 1e-15 / (g_us_cmfb * 1e-6) * 1e6
print c_ff_cmfb g_us_cmfb i_na_cmfb v_mv_cmfb charge_us_cmfb tau_us_cmfb
.endc
.end
