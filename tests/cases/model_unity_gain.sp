* kahto model in unity-gain feedback at codes +5 and -5, with its outputs held, and powered down
.model ota kahto_ota gm_dm=8.4u r_out=2.3g vos=1m lsb=0.34m cm_error=2m idd=6u idd_pd=3n v_iref=0.55 r_iref=40k i_max=0.7u

* supplies and references
vsupply vdd 0 1.8
vreference vcm 0 0.9
vlow low 0 0
vhigh high 0 1.8

* code +5: sign low, bits 2 and 0 high
iplus vdd iref_plus 1u
nplus vdd 0 outn_plus outp_plus outp_plus outn_plus vcm iref_plus low low low high low high low ota

* code -5: sign high, bits 2 and 0 high
iminus vdd iref_minus 1u
nminus vdd 0 outn_minus outp_minus outp_minus outn_minus vcm iref_minus high low low high low high low ota

* outputs held at the reference, input fully steered
iheld vdd iref_held 1u
nheld vdd 0 inp_held 0 outp_held outn_held vcm iref_held low low low low low low low ota
vinput inp_held 0 0.3
vholdp outp_held 0 0.9
vholdn outn_held 0 0.9

* powered down with the input fully steered and the outputs held apart
ipd vdd iref_pd 1u
vammeter_pd vdd vdd_pd 0
npd vdd_pd 0 inp_pd 0 outp_pd outn_pd vcm iref_pd low low low low low low high ota
vinput_pd inp_pd 0 0.3
vholdp_pd outp_pd 0 1.0
vholdn_pd outn_pd 0 0.8

.control
pre_osdi kahto_ota.osdi
op
let vod_plus = v(outp_plus) - v(outn_plus)
let vod_minus = v(outp_minus) - v(outn_minus)
let cm_plus = (v(outp_plus) + v(outn_plus)) / 2
let iref_voltage = v(iref_plus)
let supply_current = -i(vsupply)
let held_current = i(vholdp) - i(vholdn)
let pd_supply_current = i(vammeter_pd)
let pd_held_current = abs(i(vholdp_pd)) + abs(i(vholdn_pd))
print vod_plus vod_minus cm_plus iref_voltage supply_current held_current pd_supply_current pd_held_current
.endc
.end
