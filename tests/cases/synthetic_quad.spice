* Synthetic kahto_cmfb_quad
.subckt kahto_cmfb_quad outp outn vcm sense ref tail1 tail2 vss

* one exponential device per half, with its own threshold and slope
bhalf_a sense tail1 i = {i0} * exp((v(outp, tail1) - {vth_a}) / {slope_a})
bhalf_b ref tail1 i = {i0} * exp((v(vcm, tail1) - {vth_b}) / {slope_b})
bhalf_c ref tail2 i = {i0} * exp((v(vcm, tail2) - {vth_c}) / {slope_c})
bhalf_d sense tail2 i = {i0} * exp((v(outn, tail2) - {vth_d}) / {slope_d})

.ends kahto_cmfb_quad
