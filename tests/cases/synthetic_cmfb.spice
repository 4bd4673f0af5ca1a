* Synthetic kahto_cmfb
.subckt kahto_cmfb vdd vss sense ref cmfb tail1 tail2 vbn vbp vbp_casc vbn_casc pd

* fold and balance sources, each as one exponential device with its own count and threshold
bib vdd ref i = {units_ib} * {i0_p} * exp((v(vdd, vbp) - {vth_ib}) / {slope})
bis vdd sense i = {units_is} * {i0_p} * exp((v(vdd, vbp) - {vth_is}) / {slope})

* DDA tails
btail1 tail1 vss i = {units_tail1} * {i0_n} * exp((v(vbn, vss) - {vth_tail1}) / {slope})
btail2 tail2 vss i = {units_tail2} * {i0_n} * exp((v(vbn, vss) - {vth_tail2}) / {slope})

* cascodes on vbp_casc
bm11 ref cmfb i = {i0_p} * exp((v(ref, vbp_casc) - {vth_casc}) / {slope})
bm12 sense vss i = {i0_p} * exp((v(sense, vbp_casc) - {vth_casc}) / {slope})

* diode halves over their resistors, each W 0.5 L 4.04 against the W 2 L 5 unit
bm10_1 cmfb deg10_1 i = {i0_n} * 0.5 / 4.04 / 0.4 * exp((v(cmfb, deg10_1) - {vth_m10_1}) / {slope})
bm10_2 cmfb deg10_2 i = {i0_n} * 0.5 / 4.04 / 0.4 * exp((v(cmfb, deg10_2) - {vth_m10_2}) / {slope})
r10_1 deg10_1 vss {527 * rsheet}
r10_2 deg10_2 vss {527 * rsheet}

.ends kahto_cmfb
