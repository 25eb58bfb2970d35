collector coils returned to the pad node against their own bypassed returns
.include spice/lna_core.spice
.include spice/lna.spice
.include benches/references.spice

* the same amplifier with both coils on the pad node, where the damped decoupling is the RF return
.subckt lna_pad_return rfin rfout vcc vss iref1 iref2 en
xcore in e1 c1 c2 rfout vcc vcc1 vcc2 vss iref1 iref2 en lna_core
xlg rfin in coil l=382p
xle e1 vss coil l=112p
xlc1 vcc c1 coil l=541p
xlc2 vcc c2 coil l=478p
.ends lna_pad_return

vsupply board 0 {vdd}

* as built
lbond_vcc board vcc 1n
lbond_gnd chip 0 1n
xlna rfin rfout vcc chip iref1 iref2 en lna
ren en vcc 1k
xreferences iref1 iref2 vcc chip references
vport1 rfin chip dc 0 ac 1 portnum 1 z0 50
vport2 rfout chip dc 0 ac 0 portnum 2 z0 50

* pad return, terminated and otherwise idle while the built copy is measured
lbond_vcc_pad board vcc_pad 1n
lbond_gnd_pad chip_pad 0 1n
xpad rfin_pad rfout_pad vcc_pad chip_pad iref1_pad iref2_pad en_pad lna_pad_return
ren_pad en_pad vcc_pad 1k
xreferences_pad iref1_pad iref2_pad vcc_pad chip_pad references
vport1_pad rfin_pad chip_pad dc 0 ac 0 portnum 3 z0 50
vport2_pad rfout_pad chip_pad dc 0 ac 0 portnum 4 z0 50

.control
sp lin 840 0.1e9 84e9 0
let rollett_built = (1 - abs(S_1_1)^2 - abs(S_2_2)^2 + abs(S_1_1*S_2_2 - S_1_2*S_2_1)^2)/(2*abs(S_1_2*S_2_1))
let rollett_pad = (1 - abs(S_3_3)^2 - abs(S_4_4)^2 + abs(S_3_3*S_4_4 - S_3_4*S_4_3)^2)/(2*abs(S_3_4*S_4_3))
let gain_built = db(S_2_1)
let gain_pad = db(S_4_3)
meas sp s21_28g_built_db find gain_built at=28e9
meas sp s21_28g_pad_db find gain_pad at=28e9
meas sp k_min_built min rollett_built
meas sp k_min_pad min rollett_pad
.endc
.end
