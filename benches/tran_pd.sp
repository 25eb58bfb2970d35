raslna28 tran_pd: power-down, wake-up with 28 GHz bursts, entry, and supply ramps with en tied high and held low
.include spice/lna.spice
.include benches/references.spice

* the same times are typed again in the control block, which cannot read parameters
.param t_ramp=100n tie=0 t_on=2u t_off=6.1u
.param tone_emf={2*sqrt(2*50*1e-7)}

vsupply board 0 pwl(0 0 {t_ramp} {vdd})
lbond_vcc board vcc 1n
lbond_gnd chip 0 1n
xreferences iref1 iref2 vcc chip references

* the IP's own supply current, apart from the generator's
vpin vcc vcc_pin 0

* en from a driver with 100 ps edges, or tied to the supply, through 1 kohm either way
vpattern pattern chip pwl(0 0 {t_on} 0 {t_on+100p} {vdd} {t_off} {vdd} {t_off+100p} 0)
bdrive drive chip v=(1 - {tie})*v(pattern, chip) + {tie}*v(vcc, chip)
rdrive drive en 1k

* -40 dBm bursts of 1 ns from 50 ohm, each ending 100 ns to 1 us after en rises, and once settled
* The gain is read over the last 0.5 ns of each burst and is known only there, so wake_up_ns takes
* the end of the first burst from which every later one is within 0.5 dB. That bounds the gain's
* settling from above to within the 100 ns between bursts, as long as the gain does not leave its
* band between two of them, and a gain still outside at 1 us gives the settled burst's time.
vgate gate chip pwl(0 0
+ {t_on+99n} 0 {t_on+99n+20p} 1 {t_on+100n} 1 {t_on+100n+20p} 0
+ {t_on+199n} 0 {t_on+199n+20p} 1 {t_on+200n} 1 {t_on+200n+20p} 0
+ {t_on+299n} 0 {t_on+299n+20p} 1 {t_on+300n} 1 {t_on+300n+20p} 0
+ {t_on+399n} 0 {t_on+399n+20p} 1 {t_on+400n} 1 {t_on+400n+20p} 0
+ {t_on+499n} 0 {t_on+499n+20p} 1 {t_on+500n} 1 {t_on+500n+20p} 0
+ {t_on+599n} 0 {t_on+599n+20p} 1 {t_on+600n} 1 {t_on+600n+20p} 0
+ {t_on+699n} 0 {t_on+699n+20p} 1 {t_on+700n} 1 {t_on+700n+20p} 0
+ {t_on+799n} 0 {t_on+799n+20p} 1 {t_on+800n} 1 {t_on+800n+20p} 0
+ {t_on+899n} 0 {t_on+899n+20p} 1 {t_on+900n} 1 {t_on+900n+20p} 0
+ {t_on+999n} 0 {t_on+999n+20p} 1 {t_on+1000n} 1 {t_on+1000n+20p} 0
+ {t_on+3999n} 0 {t_on+3999n+20p} 1 {t_on+4000n} 1 {t_on+4000n+20p} 0)
btone tone chip v={tone_emf}*sin(2*pi*28e9*time)*v(gate, chip)
rsource tone rfin 50
xlna rfin rfout vcc_pin chip iref1 iref2 en lna
rload rfout chip 50

.option method=gear
.control
* steps of at most 2 ns, so that the solver meets the feeds' latches and the followers' turn-on with short
* steps; at 20 ns and at 5 ns it stalled there during power-ups with en tied high
* every npn13G2's collector and emitter, read from the expanded netlist, saved at every point
* The core's nets are flat in the extracted netlist and hierarchical in the schematic, so the
* post writes the list as a script that sets pd_nodes.
listing expand > netlist.lst
shell PYTHONPATH=$ROOT python3 -m raslna28.pdpost --saves netlist.lst saves.ngs
source saves.ngs
set pd_waves = ( v(vcc) v(chip) v(en) v(gate) v(tone) v(rfout) v(iref1) v(iref2) i(vpin) )
set pd_coils = ( i(l.xlna.xlc1.l1) i(l.xlna.xlc2.l1) )
* each feed's ready under its schematic and its extracted name, of which only one exists
set pd_ready = ( v(xlna.xcore.xfeed_in.ready) v(xlna.xcore.xfeed_in_ready) v(xlna.xcore.xfeed_out.ready) v(xlna.xcore.xfeed_out_ready) )
set filetype=ascii

* reset forgets the saves, so each run names them again
save $pd_nodes $pd_waves $pd_coils $pd_ready

* power-up with en low, wake-up and entry
tran 1n 7.1u 0 2n
write wake.raw
destroy all

* power-up with en tied high, 100 ns ramp
alterparam tie=1
alterparam t_on=1
alterparam t_off=2
reset
save $pd_nodes $pd_waves $pd_coils $pd_ready
tran 1n 4u 0 2n
write ramp_100ns_on.raw
destroy all

* power-up with en tied high, 10 us ramp
alterparam t_ramp=10u
reset
save $pd_nodes $pd_waves $pd_coils $pd_ready
tran 10n 14u 0 2n
write ramp_10us_on.raw
destroy all

* power-up with en held low, 10 us ramp
alterparam tie=0
reset
save $pd_nodes $pd_waves $pd_coils $pd_ready
tran 10n 12u 0 2n
write ramp_10us_off.raw
.endc
.end
