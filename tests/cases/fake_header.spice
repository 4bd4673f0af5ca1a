* Fake kit header for the synthetic amplifier
.param vdd=1.8
.temp 27
.option seed=1

* synthetic amplifier: gain, offset, trim LSB, drifts per kelvin and per volt, common-mode error and its
* linear and square terms in the differential output, per code and per kelvin
.param gain=1e6 vos0=0 lsb=0.33m tc=0 psr=0 cm0=0 cms=0 cml=0 cmq=0 cmc=0 cmt=0
