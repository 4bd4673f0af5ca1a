* Synthetic DDA amplifier cell under an old name
.subckt kahto_dda vdd vss sense ref cmfb tail1 tail2 vbn vbp vbp_casc vbn_casc pd
bib vdd ref i = 7 * {i0_p}
bis vdd sense i = 5 * {i0_p}
.ends kahto_dda
