.include coil.spice

.subckt lna rfin rfout vcc vss iref1 iref2
xcore in e1 c1 c2 rfout vcc vcc1 vcc2 vss iref1 iref2 lna_core

* off-core coils
xlg rfin in coil l=385p
xle e1 vss coil l=92p
xlc1 vcc1 c1 coil l=347p
xlc2 vcc2 c2 coil l=440p
.ends lna
