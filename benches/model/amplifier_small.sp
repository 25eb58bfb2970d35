raslna28 model fit: s-parameters around the band and noise over the band
.include @header@
.include @netlist@
.include spice/lna.spice
.include benches/references.spice

vsupply board 0 {vdd}

* s-parameter copy on its own chip ground, 1 nH bond wire at each pad
lbond_vcc_sp board vcc_sp 1n
lbond_gnd_sp chip_sp 0 1n
xlnasp rfin_sp rfout_sp vcc_sp chip_sp iref1_sp iref2_sp en_sp lna
ren_sp en_sp vcc_sp 1k
xreferences_sp iref1_sp iref2_sp vcc_sp chip_sp references
vport1 rfin_sp chip_sp dc 0 ac 1 portnum 1 z0 50
vport2 rfout_sp chip_sp dc 0 ac 0 portnum 2 z0 50

* noise copy with a noiseless source and load
lbond_vcc board vcc_nz 1n
lbond_gnd chip_nz 0 1n
xlna rfin_nz rfout_nz vcc_nz chip_nz iref1_nz iref2_nz en_nz lna
ren en_nz vcc_nz 1k
xreferences iref1_nz iref2_nz vcc_nz chip_nz references
vsource source chip_nz dc 0 ac 1
rsource source rfin_nz 50 noisy=0
rload rfout_nz chip_nz 50 noisy=0

.csparam Rbase=50

* straight to gmin stepping, because the plain Newton pass from every self-heated npn13G2's
* critical voltage diverges and left xfeed_in_flt singular at ss_hot. 1 Tohm from every node to
* ground gives the power-down path's stacked switches, off while the amplifier is on, a DC path,
* without which gmin and source stepping failed at ff_cold
.option noopiter rshunt=1e12

.control
* 18 to 38 GHz in 250 MHz steps, 28 GHz on the grid
sp lin 81 18e9 38e9 0
wrs2p amplifier.s2p

noise v(rfout_nz, chip_nz) vsource lin 41 26e9 30e9 1
setplot noise1
set filetype=ascii
write amplifier_noise.raw frequency inoise_spectrum onoise_spectrum
.endc
.end
