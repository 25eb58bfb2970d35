raslna28 model fit: every npn13G2's collector-emitter voltage in a 28 GHz tone near the 1 dB point
.include @header@
.include @netlist@
.include spice/lna.spice

.param iref_nominal=50u

* bias from the operating point, as in the tone levels
vsupply board 0 dc {vdd}
lbond_vcc board vcc 1n
lbond_gnd chip 0 1n
biref1 chip iref1 i={iref_nominal*((temper+273.15)/300.15)*(260/rsh_rppd)}
riref1 iref1 chip 1meg
ciref1 iref1 chip 50f
biref2 chip iref2 i={iref_nominal*(0.15*(temper+273.15)/300.15 + 0.85)*(260/rsh_rppd)}
riref2 iref2 chip 1meg
ciref2 iref2 chip 50f

vtone tone chip dc 0 sin(0 {2*sqrt(2*50*1e-3*pwr(10, @level@/10))} 28e9 0.2n)
rsource tone rfin 50
xlna rfin rfout vcc chip iref1 iref2 lna
rload rfout chip 50

.option noopiter rshunt=1e12
.control
@control@
.endc
.end
