.include coil.spice

.subckt lna rfin rfout vcc vss iref1 iref2 en
xcore in e1 c1 c2 rfout vcc vcc1 vcc2 vss iref1 iref2 en lna_core

* off-core coils, Q of 12 at 28 GHz
xlg rfin in coil l=382p
* brings the real part of the input to 50 ohm
xle e1 vss coil l=112p
xlc1 vcc1 c1 coil l=541p
xlc2 vcc2 c2 coil l=478p
.ends lna
