* Synthetic kahto_ota with a runaway output
.subckt kahto_ota vdd vss inp inn outp outn vcm iref trim_sign trim4 trim3 trim2 trim1 trim0 pd

* ngspice returns 1e32 for this division by zero without a message
boutp outp vss v = 1/(v(vcm,vss) - 0.9)
boutn outn vss v = v(vcm,vss)
riref iref vss 100k

.ends kahto_ota
