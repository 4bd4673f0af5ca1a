* Synthetic kahto_pair
.subckt kahto_pair inp inn fold_n fold_p tail vss

* one exponential device per side, with its own threshold and slope
bside_n fold_n tail i = {i0} * exp((v(inp, tail) - {vth_n}) / {slope_n})
bside_p fold_p tail i = {i0} * exp((v(inn, tail) - {vth_p}) / {slope_p})

.ends kahto_pair
