raslna28 model fit: every npn13G2's collector-emitter voltage in a 28 GHz tone near the 1 dB point
.include @header@
.include @netlist@
.include spice/lna.spice
.include benches/references.spice

* bias from the operating point, as in the tone levels
vsupply board 0 dc {vdd}
lbond_vcc board vcc 1n
lbond_gnd chip 0 1n
xreferences iref1 iref2 vcc chip references

vtone tone chip dc 0 sin(0 {2*sqrt(2*50*1e-3*pwr(10, @level@/10))} 28e9 0.2n)
rsource tone rfin 50
xlna rfin rfout vcc chip iref1 iref2 en lna
ren en vcc 1k
rload rfout chip 50

.option noopiter rshunt=1e12
.control
@control@
.endc
.end
