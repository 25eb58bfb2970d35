raslna28 straps: s-parameters from 0.1 to 84 GHz of the extracted core with estimated strap inductances
.include spice/lna.spice
.include build/straps/lna_core.spice
.include benches/references.spice

* 1 nH bond wire at the supply and the ground pad, as in the rf testbench
vsupply board 0 {vdd}
lbond_vcc board vcc_chip 1n
lbond_gnd chip 0 1n
xlna rfin rfout vcc_chip chip iref1 iref2 en lna
ren en vcc_chip 1k
xreferences iref1 iref2 vcc_chip chip references
vport1 rfin chip dc 0 ac 1 portnum 1 z0 50
vport2 rfout chip dc 0 ac 0 portnum 2 z0 50

.csparam Rbase=50

* straight to gmin stepping, because the plain Newton pass starts every self-heated npn13G2 at its
* junction's critical voltage and its thermal node then swings by thousands of kelvin. At ss_hot
* that pass drove the nodes to 1e5 V, where the rppd bodies stop conducting, and left
* xfeed_in_flt singular. The operating point after gmin stepping matches a settled transient.
* 1 Tohm from every node to ground gives the power-down switches that are off a DC path.
.option noopiter rshunt=1e12

.control
sp lin 840 0.1e9 84e9 0
wrs2p rf.s2p
.endc
.end
