* kahto_pair input offset
.include $ROOT/build/kahto_pair.spice

* tail current from an ideal source
itail tail 0 700n

* drains at the folding nodes' level, vdd less the 0.35 V across M2 in the ac bench
vfold_n fold_n 0 {vdd - 0.35}
vfold_p fold_p 0 {vdd - 0.35}

* inputs about a 0.9 V common mode
vcommon common 0 0.9
vdiff diff 0 0
einp inp common diff 0 0.5
einn inn common diff 0 -0.5

xpair inp inn fold_n fold_p tail 0 kahto_pair

.control
save inp inn tail vfold_n#branch vfold_p#branch
dc vdiff -30m 30m 0.1m

* drain currents and each side's slope against its own V_GS
let id_n = -vfold_n#branch
let id_p = -vfold_p#branch
let imbalance = id_n - id_p
let gm_n = deriv(id_n) / deriv(v(inp) - v(tail))
let gm_p = deriv(id_p) / deriv(v(inn) - v(tail))

* The slope of the current difference against the differential input is one side's gm.
let gm_pair = deriv(imbalance)

* A failed measure leaves its name unset or stale, so each result is preset to a flag first.
let missing = -1e30
let balance = missing
let id_n_zero = missing
let id_p_zero = missing
let gm_n_zero = missing
let gm_p_zero = missing
let gm_pair_zero = missing
let tail_zero = missing
meas dc balance when imbalance=0
meas dc id_n_zero find id_n at=0
meas dc id_p_zero find id_p at=0
meas dc gm_n_zero find gm_n at=0
meas dc gm_p_zero find gm_p at=0
meas dc gm_pair_zero find gm_pair at=0
meas dc tail_zero find v(tail) at=0
if balance eq missing
  echo "Error: pair_offset: the drain currents do not cross within +-30 mV"
  quit 1
end
if id_n_zero eq missing or id_p_zero eq missing or gm_n_zero eq missing or gm_p_zero eq missing or gm_pair_zero eq missing or tail_zero eq missing
  echo "Error: pair_offset: a value at zero input was not measured"
  quit 1
end

* figures: offset, currents and gm at zero input
let pair_offset_mv = balance * 1e3
let id_fold_n_na = id_n_zero * 1e9
let id_fold_p_na = id_p_zero * 1e9
let gm_fold_n_ua_per_v = gm_n_zero * 1e6
let gm_fold_p_ua_per_v = gm_p_zero * 1e6
let pair_gm_ua_per_v = gm_pair_zero * 1e6
let tail_v = tail_zero
print pair_offset_mv id_fold_n_na id_fold_p_na gm_fold_n_ua_per_v gm_fold_p_ua_per_v pair_gm_ua_per_v tail_v
.endc
.end
