.include coil.spice

.subckt lna rfin rfout vcc vss iref1 iref2
xcore in e1 c1 c2 rfout vcc vcc1 vcc2 vss iref1 iref2 lna_core

* off-core coils, Q of 12 at 28 GHz
xlg rfin in coil l=382p ; cancels the base reactance of Q1 with Cin
xle e1 vss coil l=112p ; brings the real part of the input to 50 ohm
xlc1 vcc1 c1 coil l=541p ; first tank, centred on the band at tt
xlc2 vcc2 c2 coil l=478p ; second tank and shunt arm of the output match
.ends lna
