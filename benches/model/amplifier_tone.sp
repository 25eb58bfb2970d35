raslna28 model fit: a 28 GHz tone at each input level, bias held from the operating point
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

* tone available from 50 ohm from 0.2 ns
vtone tone chip dc 0 sin(0 {2*sqrt(2*50*1e-3*pwr(10, pin_dbm/10))} 28e9 0.2n)
rsource tone rfin 50
xlna rfin rfout vcc chip iref1 iref2 en lna
ren en vcc 1k
rload rfout chip 50

* straight to gmin stepping, and 1 Tohm from every node to ground: on the schematic the
* operating point's Newton passes can leave a feed follower's thermal node at NaN, and the
* transient then stops at its first step
.option noopiter rshunt=1e12
.control
* the expanded circuit, whose collectors and emitters the headroom run saves
listing expand > amplifier.lst
* one amplifier for every level, because a mismatch sample is kept across alterparam and
* reset but differs between copies
foreach level @levels@
  alterparam pin_dbm = $level
  reset
  save v(rfout) v(chip)
  * steps of 1/286 of a period, because coarser ones overstate the compression: at ss_hot,
  * 0.25 ps gave 1.57 dB at -20 dBm where 0.125 ps gave 1.47 dB and 0.0625 ps 1.46 dB
  tran 0.125p 3.2n 0 0.125p
  let out = v(rfout) - v(chip)
  set filetype=ascii
  write amplifier_tone_{$level}.raw out
  destroy all
end
.endc
.end
