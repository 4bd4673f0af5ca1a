* Synthetic kahto_fold
.subckt kahto_fold vdd vss fold_n fold_p outn outp tail cmfb vbn vbp vbn_casc vbp_casc

* the source units of each side as one exponential device, with their own count and threshold
bsources_n vdd fold_n i = {units_n} * {i0} * exp((v(vdd, vbp) - {vth_n}) / {slope})
bsources_p vdd fold_p i = {units_p} * {i0} * exp((v(vdd, vbp) - {vth_p}) / {slope})

.ends kahto_fold
