raslna28 model fit: two tones at 27.5 and 28.5 GHz, bias held from the operating point
.include @header@
.include @netlist@
.include spice/lna.spice
.include benches/references.spice

.param pin_dbm=-40

* bias from the operating point, so the run needs no settling
vsupply board 0 dc {vdd}
lbond_vcc board vcc 1n
lbond_gnd chip 0 1n
xreferences iref1 iref2 vcc chip references

* each tone available from 50 ohm at pin_dbm from 0.2 ns
vlow tone_low chip dc 0 sin(0 {2*sqrt(2*50*1e-3*pwr(10, pin_dbm/10))} 27.5e9 0.2n)
vhigh tone tone_low dc 0 sin(0 {2*sqrt(2*50*1e-3*pwr(10, pin_dbm/10))} 28.5e9 0.2n)
rsource tone rfin 50
xlna rfin rfout vcc chip iref1 iref2 en lna
ren en vcc 1k
rload rfout chip 50

* straight to gmin stepping, and 1 Tohm from every node to ground: on the schematic the
* operating point's Newton passes can leave a feed follower's thermal node at NaN, and the
* transient then stops at its first step
.option noopiter rshunt=1e12
.control
* one amplifier for every level, because a mismatch sample is kept across alterparam and
* reset but differs between copies
foreach level @levels@
  alterparam pin_dbm = $level
  reset
  save v(rfout) v(chip)
  * steps as in the tone deck: at tt, 0.25 ps moved the products by up to 0.5 dB, and 0.0625 ps
  * moved the intercept by under 0.1 dB
  tran 0.125p 3.2n 0 0.125p
  let out = v(rfout) - v(chip)
  set filetype=ascii
  write amplifier_two_tone_{$level}.raw out
  destroy all
end
.endc
.end
