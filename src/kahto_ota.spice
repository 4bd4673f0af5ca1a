* kahto_ota
.subckt kahto_ota vdd vss inp inn outp outn vcm iref trim_sign trim4 trim3 trim2 trim1 trim0 pd

* bias
xbias vdd vss iref vbn vbp vbn_casc vbp_casc vbn_dac pd pd_b kahto_bias

* input pair and folded cascode
xpair inp inn fold_n fold_p tail vss kahto_pair
xfold vdd vss fold_n fold_p outn outp tail cmfb vbn vbp vbn_casc vbp_casc kahto_fold

* common-mode feedback
xquad outp outn vcm sense ref tail1 tail2 vss kahto_cmfb_quad
xcmfb vdd vss sense ref cmfb tail1 tail2 vbn vbp vbp_casc vbn_casc pd kahto_cmfb

* offset trim
xtrim vdd vss fold_n fold_p ref trim_sign trim4 trim3 trim2 trim1 trim0 vbn_dac vbn_casc pd_b kahto_trim

.ends kahto_ota
