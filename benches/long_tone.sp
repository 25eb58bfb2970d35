a -22 dBm tone at 28 GHz held for 700 ns after the bias has settled, transient
* the core is the extracted layout that make extract writes
.include build/extracted/lna_core.spice
.include spice/lna.spice
.include benches/references.spice

.param pin_dbm=-40
.param tone_emf={2*sqrt(2*50*1e-3*pwr(10, pin_dbm/10))}

vsupply board 0 pwl(0 0 100n {vdd})
lbond_vcc board vcc 1n
lbond_gnd chip 0 1n

* reference ramped after the supply; the last point is a breakpoint for the tone's start
vshape shape 0 pwl(0 0 100n 0 200n 1 6u 1)
xreferences iref1 iref2 vcc chip shape references_scaled

* tone available from 50 ohm, after 6 us of settling
vtone tone chip dc 0 sin(0 {tone_emf} 28e9 6u)
rsource tone rfin 50
xlna rfin rfout vcc chip iref1 iref2 en lna
ren en vcc 1k
rload rfout chip 50

* trtol=1 keeps the 700 ns tone near 17 minutes of CPU, and reads 0.04 dB below trtol=0.3
* at 4 ns, a difference that held within 0.002 dB over the first 30 ns
.option method=gear trtol=1
.control
* input levels (dBm), and the times after the tone's start (ns) at which a reading ends
set levels = ( -22 )
set reads = ( 4 10 30 100 200 300 500 700 )

* the tone stops at the last reading, which also goes to the table
foreach end $reads
  let tone_ns = $end
end
let stop = 6e-6 + tone_ns*1e-9
echo "pin_dbm,pout_dbm,gain_db" > compression.csv

foreach pin $levels
  alterparam pin_dbm = $pin
  reset
  save v(rfout) v(chip)
  * steps of 5 ns and their tenths fall on the tone's zero crossings and hide it from the
  * step control, so the step limit is 4.9 ns
  tran 4.9n $&stop
  let output = v(rfout) - v(chip)
  let in_phase = output*cos(2*pi*28e9*time)
  let quadrature = output*sin(2*pi*28e9*time)

  * fundamental over 28 periods (1 ns), so the harmonics integrate to zero
  foreach end $reads
    let from = 6e-6 + ($end - 1)*1e-9
    let to = 6e-6 + $end*1e-9
    let inside = (time ge from) and (time le to)
    let points = mean(inside)*length(inside)
    if points < 560
      echo "lna_compression: $&points time points in the ns before $end ns, fewer than 20 a period"
      quit 1
    end
    meas tran in_phase_integral integ in_phase from=$&from to=$&to
    meas tran quadrature_integral integ quadrature from=$&from to=$&to
    let amplitude = 2e9*sqrt(in_phase_integral^2 + quadrature_integral^2)
    let pout = 10*log10(amplitude^2/(2*50)/1e-3)
    let gain = pout - $pin
    echo "pin_dbm $pin tone_ns $end pout_dbm $&pout gain_db $&gain"
    unlet in_phase_integral quadrature_integral amplitude inside points
  end
  echo "$pin,$&pout,$&gain" >> compression.csv
  destroy all
end
.endc
.end
