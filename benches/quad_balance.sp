* kahto_cmfb_quad balance
.include $ROOT/build/kahto_cmfb_quad.spice

* tail currents from ideal sources
* Each tail also reaches ground through 1 F, open at DC and a short at 1 Hz, so the ac runs
* read each half's drain current change in its own tail with the source held still.
itail1 tail1 0 700n
itail2 tail2 0 700n
vhold1 tail1 hold1 0
chold1 hold1 0 1
vhold2 tail2 hold2 0
chold2 hold2 0 1

* drains at the level of sense and ref, vdd less 0.38 V in the ac bench
vsense sense 0 {vdd - 0.38}
vref ref 0 {vdd - 0.38}

* reference, and both outputs at vout above it
vvcm vcm 0 0.9
vgate vcm_gate vcm dc 0 ac 0
vout common vcm dc 0
voutp outp common dc 0 ac 0
voutn outn common dc 0 ac 0

xquad outp outn vcm_gate sense ref tail1 tail2 0 kahto_cmfb_quad

.control
save tail1 tail2 vsense#branch vref#branch vhold1#branch vhold2#branch

* A failed measure or run leaves its name unset or stale, so each result is preset to a flag
* kept in the const plot, which every later plot can read.
let missing = -1e30
dc vout -30m 30m 0.1m

* sense less ref current against the output common mode
let i_sense = -vsense#branch
let i_ref = -vref#branch
let imbalance = i_sense - i_ref

let balance = missing
meas dc balance when imbalance=0
if balance eq missing
  echo "Error: quad_balance: the sense and ref currents do not cross within +-30 mV"
  quit 1
end
set balance_text = "$&balance"

* bias every ac run at the balance point
alter vout dc = $balance_text
op
let tail1_v = v(tail1)
let tail2_v = v(tail2)
let i_sense_na = -vsense#branch * 1e9
let i_ref_na = -vref#branch * 1e9
set tails_text = "$&tail1_v $&tail2_v $&i_sense_na $&i_ref_na"

* M9a from outp, into tail1
alter @voutp[acmag] = 1
ac lin 1 1 1
let gm_value = real(vhold1#branch)
set gm_a_text = "$&gm_value"
alter @voutp[acmag] = 0

* M9d from outn, into tail2
alter @voutn[acmag] = 1
ac lin 1 1 1
let gm_value = real(vhold2#branch)
set gm_d_text = "$&gm_value"
alter @voutn[acmag] = 0

* M9b and M9c from vcm, into tail1 and tail2
alter @vgate[acmag] = 1
ac lin 1 1 1
let gm_value = real(vhold1#branch)
set gm_b_text = "$&gm_value"
let gm_value = real(vhold2#branch)
set gm_c_text = "$&gm_value"

* figures: offset, each half's gm and the largest deviation from their mean
setplot const
let quad_offset_mv = $balance_text * 1e3
let gm = vector(4) * 0 + missing
let gm[0] = $gm_a_text
let gm[1] = $gm_b_text
let gm[2] = $gm_c_text
let gm[3] = $gm_d_text
if vecmin(gm) le 0
  echo "Error: quad_balance: a half has no positive gm"
  quit 1
end
let gm_mean = mean(gm)
let quad_gm_spread_pct = vecmax(abs(gm - gm_mean)) / gm_mean * 100
let gm_m9a_ua_per_v = gm[0] * 1e6
let gm_m9b_ua_per_v = gm[1] * 1e6
let gm_m9c_ua_per_v = gm[2] * 1e6
let gm_m9d_ua_per_v = gm[3] * 1e6
compose bias values $tails_text
let tail1_v = bias[0]
let tail2_v = bias[1]
let i_sense_na = bias[2]
let i_ref_na = bias[3]
print quad_offset_mv gm_m9a_ua_per_v gm_m9b_ua_per_v gm_m9c_ua_per_v gm_m9d_ua_per_v quad_gm_spread_pct
print tail1_v tail2_v i_sense_na i_ref_na
.endc
.end
