* Synthetic kahto_ota whose operating point fails
.subckt kahto_ota vdd vss inp inn outp outn vcm iref trim_sign trim4 trim3 trim2 trim1 trim0 pd

* square root of a negative voltage at every iteration
boutp outp vss v = sqrt(v(vcm,vss) - 1)
boutn outn vss v = v(vcm,vss)
riref iref vss 100k

.ends kahto_ota
