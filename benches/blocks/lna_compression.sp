gain compression of the whole amplifier at 28 GHz, transient
.include spice/lna_core.spice
.include spice/lna.spice

.param iref_nominal=50u
.param pin_dbm=-40
.param tone_emf={2*sqrt(2*50*1e-3*pwr(10, pin_dbm/10))}

vsupply board 0 pwl(0 0 100n {vdd})
lbond_vcc board vcc 1n
lbond_gnd chip 0 1n

* reference ramped after the supply; the last point is a breakpoint for the tone's start
vshape shape 0 pwl(0 0 100n 0 200n 1 6u 1)
biref1 chip iref1 i={iref_nominal*((temper+273.15)/300.15)*(260/rsh_rppd)}*v(shape)
riref1 iref1 chip 1meg
ciref1 iref1 chip 50f
biref2 chip iref2 i={iref_nominal*((temper+273.15)/300.15)*(260/rsh_rppd)}*v(shape)
riref2 iref2 chip 1meg
ciref2 iref2 chip 50f

* tone available from 50 ohm, after 6 us of settling
vtone tone chip dc 0 sin(0 {tone_emf} 28e9 6u)
rsource tone rfin 50
xlna rfin rfout vcc chip iref1 iref2 lna
rload rfout chip 50

.option method=gear
.control
foreach pin -40 -26 -24 -22 -20 -18 -16
  alterparam pin_dbm = $pin
  reset
  save v(rfout) v(chip)
  tran 5n 6.0047e-6
  let output = v(rfout) - v(chip)
  meas tran output_pp pp output from=6.0026e-6 to=6.0046e-6
  let gain = 20*log10(output_pp/(2*sqrt(2*50*1e-3*10^($pin/10))))
  echo "pin_dbm $pin gain_db = $&gain"
  destroy all
end
.endc
.end
