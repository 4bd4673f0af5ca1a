* Synthetic trim DAC and square-law nfet for the trim_dnl bench tests
* A half-unit sinks what one diode unit of the bench carries at the same gate voltage, so with
* the nominal weights each code step is 2 x 26.5 nA / 19. Half A of bit k sinks weight_a<k>
* half-units, half B weight_b<k>, steered as the table's logic steers them. The drains and
* unit sources are fixed voltages from the parameters, for the operating-point figures.

.subckt sky130_fd_pr__nfet_01v8 d g s b l=1 w=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
msky130_fd_pr__nfet_01v8 d g s b synthetic_nmos l={l * 1e-6} w={w * 1e-6}
.model synthetic_nmos nmos level=1 vto={unit_vth} kp={unit_kp}
.ends

.subckt kahto_trim vdd vss fold_n fold_p ref trim_sign trim4 trim3 trim2 trim1 trim0 vbn_dac vbn_casc pd_b

* logic levels, 1 above half the supply
bon on vss v = v(pd_b, vss) > v(vdd, vss) / 2 ? 1 : 0
bsign sign vss v = v(trim_sign, vss) > v(vdd, vss) / 2 ? 1 : 0
bbit0 bit0 vss v = v(trim0, vss) > v(vdd, vss) / 2 ? 1 : 0
bbit1 bit1 vss v = v(trim1, vss) > v(vdd, vss) / 2 ? 1 : 0
bbit2 bit2 vss v = v(trim2, vss) > v(vdd, vss) / 2 ? 1 : 0
bbit3 bit3 vss v = v(trim3, vss) > v(vdd, vss) / 2 ? 1 : 0
bbit4 bit4 vss v = v(trim4, vss) > v(vdd, vss) / 2 ? 1 : 0

* half-unit current in nA, a W 2 L 5 square-law unit at the gate voltage
bhalf half vss v = 1e9 * {unit_kp / 2 * 2 / 5} * (v(vbn_dac, vss) > {unit_vth} ? (v(vbn_dac, vss) - {unit_vth}) * (v(vbn_dac, vss) - {unit_vth}) : 0)

* A leaves fold_n only for a set bit with the sign set, B leaves fold_p only for a set bit with the sign clear
bfold_n fold_n vss i = 1e-9 * v(on) * v(half) * (
+ {weight_a0} * (1 - v(bit0) * v(sign)) + {weight_b0} * v(bit0) * (1 - v(sign))
+ + {weight_a1} * (1 - v(bit1) * v(sign)) + {weight_b1} * v(bit1) * (1 - v(sign))
+ + {weight_a2} * (1 - v(bit2) * v(sign)) + {weight_b2} * v(bit2) * (1 - v(sign))
+ + {weight_a3} * (1 - v(bit3) * v(sign)) + {weight_b3} * v(bit3) * (1 - v(sign))
+ + {weight_a4} * (1 - v(bit4) * v(sign)) + {weight_b4} * v(bit4) * (1 - v(sign)))
bfold_p fold_p vss i = 1e-9 * v(on) * v(half) * (
+ {weight_a0} * v(bit0) * v(sign) + {weight_b0} * (1 - v(bit0) * (1 - v(sign)))
+ + {weight_a1} * v(bit1) * v(sign) + {weight_b1} * (1 - v(bit1) * (1 - v(sign)))
+ + {weight_a2} * v(bit2) * v(sign) + {weight_b2} * (1 - v(bit2) * (1 - v(sign)))
+ + {weight_a3} * v(bit3) * v(sign) + {weight_b3} * (1 - v(bit3) * (1 - v(sign)))
+ + {weight_a4} * v(bit4) * v(sign) + {weight_b4} * (1 - v(bit4) * (1 - v(sign))))
bref ref vss i = 1e-9 * v(on) * v(half) * 59

* inner nets read by the bench
vdac_ground dac_ground vss {rise_dac}
vref_ground ref_ground vss {rise_ref}
vdrain0a drain0a vss {drain_0a}
vdrain0b drain0b vss {drain_0b}
vdrain1a drain1a vss {drain_1a}
vdrain1b drain1b vss {drain_1b}
vdrain2a drain2a vss {drain_2a}
vdrain2b drain2b vss {drain_2b}
vdrain3a drain3a vss {drain_3a}
vdrain3b drain3b vss {drain_3b}
vdrain4a drain4a vss {drain_4a}
vdrain4b drain4b vss {drain_4b}
vdrain_ref drain_ref vss {drain_ref}
.ends kahto_trim
