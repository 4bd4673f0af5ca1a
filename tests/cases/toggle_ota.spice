* Synthetic kahto_ota whose offset remembers power-down
.subckt kahto_ota vdd vss inp inn outp outn vcm iref trim_sign trim4 trim3 trim2 trim1 trim0 pd

* reference input, 0.1 V when 1 uA flows in
riref iref vss 100k

* trim code from the pin levels relative to the supply
bcode code vss v = (1 - 2*v(trim_sign,vss)/v(vdd,vss)) * (16*v(trim4,vss) + 8*v(trim3,vss) + 4*v(trim2,vss) + 2*v(trim1,vss) + v(trim0,vss)) / v(vdd,vss)
rcode code vss 1meg

* memory: a current of {drift} per volt of pd charges 1 nF while pd is high and nothing discharges it,
* so each 100 us pulse at 1.8 V adds drift * 1.8 V * 100 us / 1 nF to the node (1e15 ohm gives it a DC level)
gmemory vss memory pd vss {drift}
cmemory memory vss 1n
rmemory memory vss 1e15

* input-referred offset, moved by the memory volt for volt times {memory_gain}
boffset offset vss v = {vos0} + {lsb}*v(code,vss) + {memory_gain}*v(memory,vss)
roffset offset vss 1meg

* differential output and a common mode at vcm
bdiff diff vss v = {gain}*(v(inp,inn) + v(offset,vss))
rdiff diff vss 1meg
boutp outp vss v = v(vcm,vss) + 0.5*v(diff,vss)
boutn outn vss v = v(vcm,vss) - 0.5*v(diff,vss)

.ends kahto_ota
