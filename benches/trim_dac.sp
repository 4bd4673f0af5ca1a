* kahto trim DAC transfer
.include $ROOT/src/kahto_ota.spice

* supply, reference
vsupply vdd 0 {vdd}
vref vcm_src 0 0.9
rvcm vcm_src vcm 1k
iref vdd iref 1u

* trim pins, set by the code loop below
vsign sign_src 0 0
v4 t4_src 0 0
v3 t3_src 0 0
v2 t2_src 0 0
v1 t1_src 0 0
v0 t0_src 0 0
rsign sign_src trim_sign 1k
rt4 t4_src trim4 1k
rt3 t3_src trim3 1k
rt2 t2_src trim2 1k
rt1 t1_src trim1 1k
rt0 t0_src trim0 1k
* power-down pin held low
vpd pd_src 0 0
rpd pd_src pd 1k

xdut vdd 0 inp inn outp outn vcm iref trim_sign trim4 trim3 trim2 trim1 trim0 pd kahto_ota

* unity-gain feedback with the next stage
rfbp outn inp 1k
rfbn outp inn 1k
cloadp outp 0 1p
cloadn outn 0 1p

.control
* Loop vectors live in the const plot; each result crosses from its op plot as a variable.
op
let supply_now = v(vdd)
set vsup = "$&supply_now"
setplot const
let offset = vector(63)
let common = vector(63)
let codes = vector(63) - 31
let index = 0

* step through codes -31 to 31; the magnitude bits come from repeated halving
while index lt 63
  let code = codes[index]
  let magnitude = abs(code)
  let sign_level = (code lt 0) * $vsup
  alter vsign dc = $&sign_level
  let rest = magnitude
  let b4 = floor(rest / 16)
  let rest = rest - 16 * b4
  let b3 = floor(rest / 8)
  let rest = rest - 8 * b3
  let b2 = floor(rest / 4)
  let rest = rest - 4 * b2
  let b1 = floor(rest / 2)
  let b0 = rest - 2 * b1
  let level = b4 * $vsup
  alter v4 dc = $&level
  let level = b3 * $vsup
  alter v3 dc = $&level
  let level = b2 * $vsup
  alter v2 dc = $&level
  let level = b1 * $vsup
  alter v1 dc = $&level
  let level = b0 * $vsup
  alter v0 dc = $&level
  * Seed both results with a flag value in the const plot, so a failed op,
  * which leaves no outp to read, carries the flag instead of the last code's result.
  let value = 1e30
  let common_now = 1e30
  op
  let value = (v(outp) - v(outn)) * 1e3
  let common_now = ((v(outp) + v(outn)) / 2 - v(vcm)) * 1e3
  set result = "$&value"
  set common_result = "$&common_now"
  setplot const
  let offset[index] = $result
  let common[index] = $common_result
  let index = index + 1
end

* figures: smaller full-scale shift, largest adjacent step
let zero = offset[31]
let up = abs(offset[62] - zero)
let down = abs(zero - offset[0])
let range_mv = (up + down - abs(up - down)) / 2
let steps = offset[1,62] - offset[0,61]
let step_mv = vecmax(abs(steps))
let step_min_mv = vecmin(steps)
let offset_zero_mv = zero

* output common mode less vcm: spread over the 63 codes, and at code zero
let cm_span_mv = vecmax(common) - vecmin(common)
let cm_zero_mv = common[31]

* figures only when every code had its operating point
let largest_result = vecmax(abs(offset)) + vecmax(abs(common))
if largest_result lt 1e20
  print range_mv step_mv step_min_mv offset_zero_mv cm_span_mv cm_zero_mv
else
  echo "Error: trim_dac: an operating point failed, so no figures are given"
end
.endc
.end
