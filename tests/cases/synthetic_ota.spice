* Synthetic kahto_ota
.subckt kahto_ota vdd vss inp inn outp outn vcm iref trim_sign trim4 trim3 trim2 trim1 trim0 pd

* reference input, 0.1 V when 1 uA flows in
riref iref vss 100k

* trim code from the pin levels relative to the supply
bcode code vss v = (1 - 2*v(trim_sign,vss)/v(vdd,vss)) * (16*v(trim4,vss) + 8*v(trim3,vss) + 4*v(trim2,vss) + 2*v(trim1,vss) + v(trim0,vss)) / v(vdd,vss)
rcode code vss 1meg

* input-referred offset
boffset offset vss v = {vos0} + {lsb}*v(code,vss) + {tc}*(temper - 27) + {psr}*(v(vdd,vss) - 1.8)
roffset offset vss 1meg

* differential output before the common mode is added
bdiff diff vss v = {gain}*(v(inp,inn) + v(offset,vss))
rdiff diff vss 1meg

* output common mode, off by the iref pin voltage less 0.1 V, by terms in the differential output,
* and by terms in the trim code and the temperature
bcommon common vss v = v(vcm,vss) + {cm0} + {cms}*(v(vdd,vss) - 1.8) + v(iref,vss) - 0.1 + {cml}*v(diff,vss) + {cmq}*v(diff,vss)*v(diff,vss) + {cmc}*v(code,vss) + {cmt}*(temper - 27)
rcommon common vss 1meg

* differential outputs
boutp outp vss v = v(common,vss) + 0.5*v(diff,vss)
boutn outn vss v = v(common,vss) - 0.5*v(diff,vss)

.ends kahto_ota
