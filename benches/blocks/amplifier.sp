whole amplifier: settled bias, s-parameters from 0.1 to 84 GHz and noise over 26 to 30 GHz
* the core is the extracted layout that make extract writes
.include build/extracted/lna_core.spice
.include spice/lna.spice
.include benches/references.spice

* the supply and the references keep their DC values in .sp and .noise and ramp in the transient
vsupply board 0 dc {vdd} pwl(0 0 100n {vdd})
vshape shape 0 dc 1 pwl(0 0 100n 0 200n 1)

* s-parameter copy, on its own chip ground with a 1 nH bond wire at each pad
lbond_vcc_sp board vcc_sp 1n
lbond_gnd_sp chip_sp 0 1n
xlnasp rfin_sp rfout_sp vcc_sp chip_sp iref1_sp iref2_sp en_sp lna
ren_sp en_sp vcc_sp 1k
xreferences_sp iref1_sp iref2_sp vcc_sp chip_sp shape references_scaled
vport1 rfin_sp chip_sp dc 0 ac 1 portnum 1 z0 50
vport2 rfout_sp chip_sp dc 0 ac 0 portnum 2 z0 50

* noise copy: noiseless 50 ohm source and load, so the noise figure is 1 + vin^2/(4 k 290 K 50 ohm)
lbond_vcc board vcc_nz 1n
lbond_gnd chip_nz 0 1n
xlna rfin_nz rfout_nz vcc_nz chip_nz iref1_nz iref2_nz en_nz lna
ren en_nz vcc_nz 1k
xreferences iref1_nz iref2_nz vcc_nz chip_nz shape references_scaled
vsource source chip_nz dc 0 ac 1
rsource source rfin_nz 50 noisy=0
rload rfout_nz chip_nz 50 noisy=0

.csparam Rbase=50
.option method=gear

.control
* settled bias of both copies, kept from 3.5 us for the post script
listing expand > netlist.lst
tran 5n 3.99u 3.5u
set filetype=ascii
write settle.raw all
destroy all

sp lin 840 0.1e9 84e9 0
wrs2p rf.s2p

noise v(rfout_nz, chip_nz) vsource lin 41 26e9 30e9 1
setplot noise1
write noise.raw
.endc
.end
