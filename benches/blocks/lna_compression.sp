gain compression of the whole amplifier at 28 GHz, transient
* the core is the extracted layout that make extract writes
.include build/extracted/lna_core.spice
.include spice/lna.spice
.include benches/references.spice

.param pin_dbm=-40
.param tone_emf={2*sqrt(2*50*1e-3*pwr(10, pin_dbm/10))}

* bias from the operating point, as in the model bench's tone runs
vsupply board 0 dc {vdd}
lbond_vcc board vcc 1n
lbond_gnd chip 0 1n
xreferences iref1 iref2 vcc chip references

* tone available from 50 ohm from 0.2 ns
vtone tone chip dc 0 sin(0 {tone_emf} 28e9 0.2n)
rsource tone rfin 50
xlna rfin rfout vcc chip iref1 iref2 en lna
ren en vcc 1k
rload rfout chip 50

* straight to gmin stepping, and 1 Tohm from every node to ground, because the operating
* point's Newton passes can leave a feed follower's thermal node at NaN
.option noopiter rshunt=1e12
.control
set levels = ( -40 -30 -26 -24 -22 -21 -20 -19 -18 -17 -16 -14 -12 )
echo "pin_dbm,pout_dbm,gain_db" > compression.csv

foreach pin $levels
  alterparam pin_dbm = $pin
  reset
  save v(rfout) v(chip)
  * fixed steps of 1/286 of a period, as in the model bench
  tran 0.125p 3.2n 0 0.125p
  let output = v(rfout) - v(chip)
  let in_phase = output*cos(2*pi*28e9*time)
  let quadrature = output*sin(2*pi*28e9*time)

  * fundamental over 56 periods (2 ns) from 1 ns after the tone's start, so the harmonics
  * integrate to zero
  meas tran in_phase_integral integ in_phase from=1.2e-9 to=3.2e-9
  meas tran quadrature_integral integ quadrature from=1.2e-9 to=3.2e-9
  let amplitude = 1e9*sqrt(in_phase_integral^2 + quadrature_integral^2)
  let pout = 10*log10(amplitude^2/(2*50)/1e-3)
  let gain = pout - $pin
  echo "pin_dbm $pin pout_dbm $&pout gain_db $&gain"
  echo "$pin,$&pout,$&gain" >> compression.csv
  destroy all
end
.endc
.end
