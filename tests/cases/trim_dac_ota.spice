* Synthetic kahto_ota for the trim DAC bench
.subckt kahto_ota vdd vss inp inn outp outn vcm iref trim_sign trim4 trim3 trim2 trim1 trim0 pd

* reference input
riref iref vss 100k

* trim magnitude and code from the pin levels relative to the supply
bmagnitude magnitude vss v = (16*v(trim4,vss) + 8*v(trim3,vss) + 4*v(trim2,vss) + 2*v(trim1,vss) + v(trim0,vss)) / v(vdd,vss)
rmagnitude magnitude vss 1meg
bcode code vss v = (1 - 2*v(trim_sign,vss)/v(vdd,vss)) * v(magnitude,vss)
rcode code vss 1meg

* differential output from the input-referred offset
bdiff diff vss v = {gain}*(v(inp,inn) + {lsb}*v(code,vss))
rdiff diff vss 1meg

* output common mode: offset, a term linear in the code and one in its magnitude
bcommon common vss v = v(vcm,vss) + {cm0} + {cmc}*v(code,vss) + {cmm}*v(magnitude,vss)
rcommon common vss 1meg

* fails the operating point wherever trim3 and trim_sign are both high and fail is below 3.24
bfail failing vss v = sqrt({fail} - v(trim3,vss)*v(trim_sign,vss))
rfail failing vss 1meg

* differential outputs
boutp outp vss v = v(common,vss) + 0.5*v(diff,vss)
boutn outn vss v = v(common,vss) - 0.5*v(diff,vss)

.ends kahto_ota
