raslna28 tran: power-up, reference step and a 28 GHz tone
.include spice/lna.spice

* the same times are typed again in the control block, which cannot read parameters
.param iref_nominal=50u
.param t_step=4u t_return=5u t_tone=6u
.param tone_emf={2*sqrt(2*50*1e-7)}

vsupply board 0 pwl(0 0 100n {vdd})
lbond_vcc board vcc 1n
lbond_gnd chip 0 1n

* references ramped after the supply, then a 10 % step and its return
* IREF1 is PTAT, and IREF2 is 15 % PTAT and 85 % constant over temperature
vshape shape 0 pwl(0 0 100n 0 200n 1 {t_step} 1 {t_step+10n} 1.1 {t_return} 1.1 {t_return+10n} 1 {t_tone} 1)
biref1 chip sense1 i={iref_nominal*((temper+273.15)/300.15)*(260/rsh_rppd)}*v(shape)
vsense1 sense1 iref1 0
riref1 iref1 chip 1meg
ciref1 iref1 chip 50f
biref2 chip sense2 i={iref_nominal*(0.15*(temper+273.15)/300.15 + 0.85)*(260/rsh_rppd)}*v(shape)
vsense2 sense2 iref2 0
riref2 iref2 chip 1meg
ciref2 iref2 chip 50f

* -40 dBm available from 50 ohm, once the reference has returned and settled
vtone tone chip dc 0 sin(0 {tone_emf} 28e9 {t_tone})
rsource tone rfin 50
xlna rfin rfout vcc chip iref1 iref2 en lna
ren en vcc 1k
rload rfout chip 50

* trapezoidal, because gear's damping at the solver's 1 to 2.5 ps steps read the tone 0.2 to 0.45 dB low
.option method=trap
.control
* every node once settled, for the headroom figure of the post script
listing expand > netlist.lst
* the flat extracted core keeps a drawn npn13G2 under its schematic path, with _ for each level,
* unless LVS merged it with a parallel twin, as it does with the halves of Q1, so stage 1 is read at Q2
save all @q.xlna.xcore.xstage1_xq2.qnpn13g2[ic] @q.xlna.xcore.xstage2_xq3.qnpn13g2[ic]
tran 5n 3.99e-6
set filetype=ascii
write settle.raw all
let last = length(time) - 1
let supply_power = -i(vsupply)[last]*v(board)[last]
let reference_power = i(vsense1)[last]*v(iref1, chip)[last] + i(vsense2)[last]*v(iref2, chip)[last]
let dc_power_mw = 1e3*(supply_power + reference_power)
echo "dc_power_mw = $&dc_power_mw"

* stage currents, which gate nothing
let ic_stage1_ma = 1e3*@q.xlna.xcore.xstage1_xq2.qnpn13g2[ic][last]
let ic_stage2_ma = 1e3*@q.xlna.xcore.xstage2_xq3.qnpn13g2[ic][last]
echo "ic_stage1_ma = $&ic_stage1_ma"
echo "ic_stage2_ma = $&ic_stage2_ma"
destroy all

* sequence: power-up, step, return, tone
* the core is the flat extracted netlist, whose nets keep their schematic path with _ for each level
save v(xlna.xcore.xfeed_in_fe) v(xlna.xcore.xfeed_out_fe) v(rfout) v(chip)
tran 5n 6.0047e-6
let fe_in = v(xlna.xcore.xfeed_in_fe)
let fe_out = v(xlna.xcore.xfeed_out_fe)
let worst = 0
foreach feed fe_in fe_out
  meas tran before find $feed at=3.99e-6
  meas tran high max $feed from=4e-6 to=4.99e-6
  meas tran low min $feed from=4e-6 to=4.99e-6
  meas tran after find $feed at=4.99e-6
  meas tran back_high max $feed from=5e-6 to=5.99e-6
  meas tran back_low min $feed from=5e-6 to=5.99e-6
  meas tran back find $feed at=5.99e-6
  let step = after - before
  if step > 0
    let up = 100*(high - after)/step
    let down = 100*(back - back_low)/step
  else
    let up = 100*(after - low)/(-step)
    let down = 100*(back_high - back)/(-step)
  end
  meas tran mid find $feed at=4.5e-6
  echo "* $feed step $&step V, halfway $&mid, overshoot $&up % up, $&down % down"
  if up > worst
    let worst = up
  end
  if down > worst
    let worst = down
  end
end
echo "feed_overshoot_pct = $&worst"

let output = v(rfout) - v(chip)
meas tran output_pp pp output from=6.0026e-6 to=6.0046e-6
let tone_emf = 2*sqrt(2*50*1e-7)
let gain_28g_db = 20*log10(output_pp/tone_emf)
echo "gain_28g_db = $&gain_28g_db"
.endc
.end
