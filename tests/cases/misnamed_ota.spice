* Synthetic amplifier under another name
.subckt kahto_ota_old vdd vss inp inn outp outn vcm iref trim_sign trim4 trim3 trim2 trim1 trim0 pd
boutp outp vss v = v(vcm,vss)
boutn outn vss v = v(vcm,vss)
riref iref vss 100k
.ends kahto_ota_old
