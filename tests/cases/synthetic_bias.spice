* Synthetic kahto_bias and square-law stand-ins for the kit devices
.subckt kahto_bias vdd vss iref vbn vbp vbn_casc vbp_casc vbn_dac pd pd_b

* reference pin into a plain resistor, pd inverter as a resistor to vss
riref iref vss 550k
rpd_b pd_b vss 1meg

* lines at fixed levels, the current-setting ones moving at their drift in volts per second
bvbn vbn vss v = {vbn_level} + {vbn_drift} * time
bvbp vbp vss v = v(vdd, vss) - {vbp_drop} - {vbp_drift} * time
vvbn_casc vbn_casc vss {vbn_casc_level}
bvbp_casc vbp_casc vss v = v(vdd, vss) - {vbp_casc_drop}
bvbn_dac vbn_dac vss v = {vbn_dac_level} + {vbn_dac_drift} * time

* detector and boost enable
vready ready vss {ready_level}
vboost boost_en vss {boost_level}
.ends kahto_bias

* Level 1 devices under the kit's names, lambda 0, so every current follows kp / 2 W / L (V_GS - V_T)^2.
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
msky130_fd_pr__nfet_01v8 d g s b synthetic_n w={w * 1e-6} l={l * 1e-6}
.ends sky130_fd_pr__nfet_01v8

.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
msky130_fd_pr__pfet_01v8 d g s b synthetic_p w={w * 1e-6} l={l * 1e-6}
.ends sky130_fd_pr__pfet_01v8

.subckt sky130_fd_pr__pfet_01v8_lvt d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
msky130_fd_pr__pfet_01v8_lvt d g s b synthetic_p_lvt w={w * 1e-6} l={l * 1e-6}
.ends sky130_fd_pr__pfet_01v8_lvt

.model synthetic_n nmos level=1 vto={vth_n} kp={kp_n} lambda=0
.model synthetic_p pmos level=1 vto={-vth_p} kp={kp_p} lambda=0
.model synthetic_p_lvt pmos level=1 vto={-vth_lvt} kp={kp_lvt} lambda=0
