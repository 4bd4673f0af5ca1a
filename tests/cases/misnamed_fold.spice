* Synthetic fold cell under an old name
.subckt kahto_fold_core vdd vss fold_n fold_p outn outp tail cmfb vbn vbp vbn_casc vbp_casc
bsources_n vdd fold_n i = 7 * {i0}
bsources_p vdd fold_p i = 7 * {i0}
.ends kahto_fold_core
