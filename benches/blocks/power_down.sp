raslna28 power-down: wake-up, entry and supply ramps with en driven, tied high and held low
.include spice/lna_core.spice
.include spice/lna.spice

* the same times are typed again in the control block, which cannot read parameters
.param t_ramp=100n t_wake=2u t_entry=5u
.param r_drive=1k r_tie=1e12
.param iref1_value={50u*((temper+273.15)/300.15)*(260/rsh_rppd)}
.param iref2_value={50u*(0.15*(temper+273.15)/300.15 + 0.85)*(260/rsh_rppd)}

vsupply board 0 pwl(0 0 {t_ramp} {vdd})
lbond_vcc board vcc 1n
lbond_gnd chip 0 1n

* en from a driver through 1 kohm, or tied to the supply through 1 kohm
ven drive 0 pwl(0 0 {t_wake} 0 {t_wake+100p} {vdd} {t_entry} {vdd} {t_entry+100p} 0)
rdrive drive en {r_drive}
rtie board en {r_tie}

* references that fall to zero within 0.3 V of the pad supply, as a generator fed from it would
biref1 chip iref1 i={iref1_value}*min(max((v(vcc, iref1) - 0.05)/0.25, 0), 1)
riref1 iref1 chip 1meg
ciref1 iref1 chip 50f
biref2 chip iref2 i={iref2_value}*min(max((v(vcc, iref2) - 0.05)/0.25, 0), 1)
riref2 iref2 chip 1meg
ciref2 iref2 chip 50f

vtone rfin_source chip 0
rsource rfin_source rfin 50
xlna rfin rfout vcc chip iref1 iref2 en lna
rload rfout chip 50

* a gmin under the default keeps the Delta-Vbe cell from stalling in saturation at 1.2 V of a slow ramp
.option method=gear gmin=1e-13
.control
save i(vsupply) v(board) v(vcc) v(chip) v(en) v(drive) v(iref1) v(iref2) v(rfout)
save @q.xlna.xcore.xstage1.xq2.qnpn13g2[ic] @q.xlna.xcore.xstage2.xq4.qnpn13g2[ic]
save @n.xlna.xcore.xfeed_in.xmcs.nsg13_hv_pmos[ids] @n.xlna.xcore.xfeed_out.xmcs.nsg13_hv_pmos[ids]
save v(xlna.xcore.xfeed_in.ready) v(xlna.xcore.xfeed_out.ready) v(xlna.xcore.off1) v(xlna.xcore.off2)
save v(xlna.xcore.head1) v(xlna.xcore.head2) v(xlna.xcore.clamp) v(xlna.xcore.xcontrol.on1)
save v(xlna.xcore.cas1) v(xlna.xcore.cas2) v(xlna.vcc1) v(xlna.vcc2)
* every npn13G2 terminal pair; devices that share both nodes share their Vce
save v(xlna.c1) v(xlna.c2) v(xlna.e1) v(xlna.xcore.xstage1.mid) v(xlna.xcore.xstage2.mid) v(xlna.xcore.xstage2.e3)
save v(xlna.xcore.xcascode.stack1) v(xlna.xcore.xcascode.middle1)
save v(xlna.xcore.xcascode.stack2) v(xlna.xcore.xcascode.middle2)
save v(xlna.xcore.xfeed_in.fb) v(xlna.xcore.xfeed_in.fe) v(xlna.xcore.xfeed_in.fcol) v(xlna.xcore.xfeed_in.rcol)
save v(xlna.xcore.xfeed_in.rep) v(xlna.xcore.xfeed_in.remit) v(xlna.xcore.xfeed_in.qcol)
save v(xlna.xcore.xfeed_out.fb) v(xlna.xcore.xfeed_out.fe) v(xlna.xcore.xfeed_out.fcol) v(xlna.xcore.xfeed_out.rcol)
save v(xlna.xcore.xfeed_out.rep) v(xlna.xcore.xfeed_out.remit) v(xlna.xcore.xfeed_out.qcol)

* power-up with en low, wake-up and entry
tran 1n 5.6u 0 5n
let last_time = time[length(time) - 1]
if last_time < 5.59e-6
  echo "Error: the transient stopped at $&last_time s"
end
let run_peak = 0
let stage1 = @q.xlna.xcore.xstage1.xq2.qnpn13g2[ic]
let stage2 = @q.xlna.xcore.xstage2.xq4.qnpn13g2[ic]

* power-down
meas tran supply_avg avg i(vsupply) from=1.6u to=1.95u
let pd_supply_ua = -1e6*supply_avg
meas tran pin1 find v(iref1) at=1.95u
meas tran pin2 find v(iref2) at=1.95u
meas tran ground find v(chip) at=1.95u
let pd_iref1_pin_v = pin1 - ground
let pd_iref2_pin_v = pin2 - ground
echo "pd_supply_ua = $&pd_supply_ua"
echo "pd_iref1_pin_v = $&pd_iref1_pin_v"
echo "pd_iref2_pin_v = $&pd_iref2_pin_v"

* wake-up, against the currents settled before entry
let en_level = v(en) - v(chip)
let half = vecmax(v(board))/2
meas tran t_rise when en_level=half rise=1
meas tran t_fall when en_level=half fall=1
meas tran settled1 avg stage1 from=4.7u to=4.95u
meas tran settled2 avg stage2 from=4.7u to=4.95u
let error1 = abs(stage1/settled1 - 1)
let error2 = abs(stage2/settled2 - 1)
meas tran in1 when error1=0.02 fall=last from=2u to=4.95u
meas tran in2 when error2=0.02 fall=last from=2u to=4.95u
let wake_up1_ns = 1e9*(in1 - t_rise)
let wake_up2_ns = 1e9*(in2 - t_rise)
let wake_up_ns = wake_up1_ns
if wake_up2_ns > wake_up_ns
  let wake_up_ns = wake_up2_ns
end
let ic_stage1_ma = 1e3*settled1
let ic_stage2_ma = 1e3*settled2
echo "ic_q2_ma = $&ic_stage1_ma"
echo "ic_q4_ma = $&ic_stage2_ma"
echo "* wake-up of the input stage $&wake_up1_ns ns, of the output stage $&wake_up2_ns ns"
echo "wake_up_ns = $&wake_up_ns"

* charge paths one microsecond after en
let check = t_rise + 1u
meas tran charge_in find @n.xlna.xcore.xfeed_in.xmcs.nsg13_hv_pmos[ids] at=check
meas tran charge_out find @n.xlna.xcore.xfeed_out.xmcs.nsg13_hv_pmos[ids] at=check
meas tran charge_in_peak max @n.xlna.xcore.xfeed_in.xmcs.nsg13_hv_pmos[ids] from=2u to=3u
meas tran charge_out_peak max @n.xlna.xcore.xfeed_out.xmcs.nsg13_hv_pmos[ids] from=2u to=3u
let charge_in_ua = 1e6*abs(charge_in)
let charge_out_ua = 1e6*abs(charge_out)
let charge_in_peak_ua = 1e6*charge_in_peak
let charge_out_peak_ua = 1e6*charge_out_peak
echo "* charge paths at most $&charge_in_peak_ua uA (input) and $&charge_out_peak_ua uA (output)"
echo "charge_in_after_1us_ua = $&charge_in_ua"
echo "charge_out_after_1us_ua = $&charge_out_ua"
let ready_in_level = v(xlna.xcore.xfeed_in.ready) - v(chip)
let ready_out_level = v(xlna.xcore.xfeed_out.ready) - v(chip)
meas tran ready_in when ready_in_level=half rise=1
meas tran ready_out when ready_out_level=half rise=1
let ready_in_ns = 1e9*(ready_in - t_rise)
let ready_out_ns = 1e9*(ready_out - t_rise)
echo "* hand-over $&ready_in_ns ns (input) and $&ready_out_ns ns (output) after en"

* en input current while driven high
meas tran drive_high find v(drive) at=4.9u
meas tran en_high find v(en) at=4.9u
let en_current_ua = 1e6*(drive_high - en_high)/1e3
echo "en_current_ua = $&en_current_ua"

* entry, to 1 % of the settled currents
let low1 = abs(stage1/settled1)
let low2 = abs(stage2/settled2)
meas tran out1 when low1=0.01 fall=last from=5u to=5.6u
meas tran out2 when low2=0.01 fall=last from=5u to=5.6u
let entry1_ns = 1e9*(out1 - t_fall)
let entry2_ns = 1e9*(out2 - t_fall)
let pd_entry_ns = entry1_ns
if entry2_ns > pd_entry_ns
  let pd_entry_ns = entry2_ns
end
echo "* entry of the input stage $&entry1_ns ns, of the output stage $&entry2_ns ns"
echo "pd_entry_ns = $&pd_entry_ns"

* peak Vce over the run
let vce_q1 = v(xlna.xcore.xstage1.mid) - v(xlna.e1)
let vce_q2 = v(xlna.c1) - v(xlna.xcore.xstage1.mid)
let vce_q3 = v(xlna.xcore.xstage2.mid) - v(xlna.xcore.xstage2.e3)
let vce_q4 = v(xlna.c2) - v(xlna.xcore.xstage2.mid)
let vce_stack_upper1 = v(xlna.xcore.xcascode.stack1) - v(xlna.xcore.xcascode.middle1)
let vce_stack_lower1 = v(xlna.xcore.xcascode.middle1) - v(chip)
let vce_stack_upper2 = v(xlna.xcore.xcascode.stack2) - v(xlna.xcore.xcascode.middle2)
let vce_stack_lower2 = v(xlna.xcore.xcascode.middle2) - v(chip)
let vce_follower_in = v(xlna.xcore.xfeed_in.fcol) - v(xlna.xcore.xfeed_in.fe)
let vce_replica_in = v(xlna.xcore.xfeed_in.rcol) - v(xlna.xcore.xfeed_in.remit)
let vce_sense_in = v(xlna.xcore.xfeed_in.qcol) - v(xlna.xcore.xfeed_in.remit)
let vce_stack_in = v(xlna.xcore.xfeed_in.fb) - v(xlna.xcore.xfeed_in.rcol)
let vce_follower_out = v(xlna.xcore.xfeed_out.fcol) - v(xlna.xcore.xfeed_out.fe)
let vce_replica_out = v(xlna.xcore.xfeed_out.rcol) - v(xlna.xcore.xfeed_out.remit)
let vce_sense_out = v(xlna.xcore.xfeed_out.qcol) - v(xlna.xcore.xfeed_out.remit)
let vce_stack_out = v(xlna.xcore.xfeed_out.fb) - v(xlna.xcore.xfeed_out.rcol)
let peak = 0
foreach device q1 q2 q3 q4 stack_upper1 stack_lower1 stack_upper2 stack_lower2 follower_in replica_in sense_in stack_in follower_out replica_out sense_out stack_out
  let device_peak = vecmax(vce_$device)
  echo "* peak Vce $device $&device_peak V"
  if device_peak > peak
    let peak = device_peak
  end
end
echo "vce_peak_wake_entry_v = $&peak"
set filetype=ascii
write wake_entry.raw
destroy all

* 100 ns ramp with en tied to the supply
alterparam r_drive=1e12
alterparam r_tie=1k
reset
tran 1n 3u 0 5n
let last_time = time[length(time) - 1]
if last_time < 2.99e-6
  echo "Error: the transient stopped at $&last_time s"
end
let vce_q1 = v(xlna.xcore.xstage1.mid) - v(xlna.e1)
let vce_q2 = v(xlna.c1) - v(xlna.xcore.xstage1.mid)
let vce_q3 = v(xlna.xcore.xstage2.mid) - v(xlna.xcore.xstage2.e3)
let vce_q4 = v(xlna.c2) - v(xlna.xcore.xstage2.mid)
let vce_stack_upper1 = v(xlna.xcore.xcascode.stack1) - v(xlna.xcore.xcascode.middle1)
let vce_stack_lower1 = v(xlna.xcore.xcascode.middle1) - v(chip)
let vce_stack_upper2 = v(xlna.xcore.xcascode.stack2) - v(xlna.xcore.xcascode.middle2)
let vce_stack_lower2 = v(xlna.xcore.xcascode.middle2) - v(chip)
let vce_follower_in = v(xlna.xcore.xfeed_in.fcol) - v(xlna.xcore.xfeed_in.fe)
let vce_replica_in = v(xlna.xcore.xfeed_in.rcol) - v(xlna.xcore.xfeed_in.remit)
let vce_sense_in = v(xlna.xcore.xfeed_in.qcol) - v(xlna.xcore.xfeed_in.remit)
let vce_stack_in = v(xlna.xcore.xfeed_in.fb) - v(xlna.xcore.xfeed_in.rcol)
let vce_follower_out = v(xlna.xcore.xfeed_out.fcol) - v(xlna.xcore.xfeed_out.fe)
let vce_replica_out = v(xlna.xcore.xfeed_out.rcol) - v(xlna.xcore.xfeed_out.remit)
let vce_sense_out = v(xlna.xcore.xfeed_out.qcol) - v(xlna.xcore.xfeed_out.remit)
let vce_stack_out = v(xlna.xcore.xfeed_out.fb) - v(xlna.xcore.xfeed_out.rcol)
let peak = 0
foreach device q1 q2 q3 q4 stack_upper1 stack_lower1 stack_upper2 stack_lower2 follower_in replica_in sense_in stack_in follower_out replica_out sense_out stack_out
  let device_peak = vecmax(vce_$device)
  if device_peak > peak
    let peak = device_peak
    set worst = $device
  end
end
echo "* 100 ns ramp with en tied to the supply: peak Vce at $worst"
echo "vce_peak_ramp_100ns_en_tied_v = $&peak"
destroy all

* 10 us ramp with en tied to the supply
alterparam t_ramp=10u
reset
tran 2n 14u 0 5n
let last_time = time[length(time) - 1]
if last_time < 13.99e-6
  echo "Error: the transient stopped at $&last_time s"
end
let vce_q1 = v(xlna.xcore.xstage1.mid) - v(xlna.e1)
let vce_q2 = v(xlna.c1) - v(xlna.xcore.xstage1.mid)
let vce_q3 = v(xlna.xcore.xstage2.mid) - v(xlna.xcore.xstage2.e3)
let vce_q4 = v(xlna.c2) - v(xlna.xcore.xstage2.mid)
let vce_stack_upper1 = v(xlna.xcore.xcascode.stack1) - v(xlna.xcore.xcascode.middle1)
let vce_stack_lower1 = v(xlna.xcore.xcascode.middle1) - v(chip)
let vce_stack_upper2 = v(xlna.xcore.xcascode.stack2) - v(xlna.xcore.xcascode.middle2)
let vce_stack_lower2 = v(xlna.xcore.xcascode.middle2) - v(chip)
let vce_follower_in = v(xlna.xcore.xfeed_in.fcol) - v(xlna.xcore.xfeed_in.fe)
let vce_replica_in = v(xlna.xcore.xfeed_in.rcol) - v(xlna.xcore.xfeed_in.remit)
let vce_sense_in = v(xlna.xcore.xfeed_in.qcol) - v(xlna.xcore.xfeed_in.remit)
let vce_stack_in = v(xlna.xcore.xfeed_in.fb) - v(xlna.xcore.xfeed_in.rcol)
let vce_follower_out = v(xlna.xcore.xfeed_out.fcol) - v(xlna.xcore.xfeed_out.fe)
let vce_replica_out = v(xlna.xcore.xfeed_out.rcol) - v(xlna.xcore.xfeed_out.remit)
let vce_sense_out = v(xlna.xcore.xfeed_out.qcol) - v(xlna.xcore.xfeed_out.remit)
let vce_stack_out = v(xlna.xcore.xfeed_out.fb) - v(xlna.xcore.xfeed_out.rcol)
let peak = 0
foreach device q1 q2 q3 q4 stack_upper1 stack_lower1 stack_upper2 stack_lower2 follower_in replica_in sense_in stack_in follower_out replica_out sense_out stack_out
  let device_peak = vecmax(vce_$device)
  if device_peak > peak
    let peak = device_peak
    set worst = $device
  end
end
echo "* 10 us ramp with en tied to the supply: peak Vce at $worst"
echo "vce_peak_ramp_10us_en_tied_v = $&peak"
destroy all

* 10 us ramp with en held low
alterparam r_drive=1k
alterparam r_tie=1e12
alterparam t_wake=1
alterparam t_entry=2
reset
tran 2n 14u 0 5n
let last_time = time[length(time) - 1]
if last_time < 13.99e-6
  echo "Error: the transient stopped at $&last_time s"
end
let vce_q1 = v(xlna.xcore.xstage1.mid) - v(xlna.e1)
let vce_q2 = v(xlna.c1) - v(xlna.xcore.xstage1.mid)
let vce_q3 = v(xlna.xcore.xstage2.mid) - v(xlna.xcore.xstage2.e3)
let vce_q4 = v(xlna.c2) - v(xlna.xcore.xstage2.mid)
let vce_stack_upper1 = v(xlna.xcore.xcascode.stack1) - v(xlna.xcore.xcascode.middle1)
let vce_stack_lower1 = v(xlna.xcore.xcascode.middle1) - v(chip)
let vce_stack_upper2 = v(xlna.xcore.xcascode.stack2) - v(xlna.xcore.xcascode.middle2)
let vce_stack_lower2 = v(xlna.xcore.xcascode.middle2) - v(chip)
let vce_follower_in = v(xlna.xcore.xfeed_in.fcol) - v(xlna.xcore.xfeed_in.fe)
let vce_replica_in = v(xlna.xcore.xfeed_in.rcol) - v(xlna.xcore.xfeed_in.remit)
let vce_sense_in = v(xlna.xcore.xfeed_in.qcol) - v(xlna.xcore.xfeed_in.remit)
let vce_stack_in = v(xlna.xcore.xfeed_in.fb) - v(xlna.xcore.xfeed_in.rcol)
let vce_follower_out = v(xlna.xcore.xfeed_out.fcol) - v(xlna.xcore.xfeed_out.fe)
let vce_replica_out = v(xlna.xcore.xfeed_out.rcol) - v(xlna.xcore.xfeed_out.remit)
let vce_sense_out = v(xlna.xcore.xfeed_out.qcol) - v(xlna.xcore.xfeed_out.remit)
let vce_stack_out = v(xlna.xcore.xfeed_out.fb) - v(xlna.xcore.xfeed_out.rcol)
let peak = 0
foreach device q1 q2 q3 q4 stack_upper1 stack_lower1 stack_upper2 stack_lower2 follower_in replica_in sense_in stack_in follower_out replica_out sense_out stack_out
  let device_peak = vecmax(vce_$device)
  if device_peak > peak
    let peak = device_peak
    set worst = $device
  end
end
echo "* 10 us ramp with en held low: peak Vce at $worst"
echo "vce_peak_ramp_10us_en_low_v = $&peak"
destroy all

.endc
.end
