raslna28 tran_late: power-up with en tied high and the references late or absent
.include spice/lna.spice
.include benches/references.spice

.param t_ramp=100n t_late=1.1u present=1

vsupply board 0 pwl(0 0 {t_ramp} {vdd})
lbond_vcc board vcc 1n
lbond_gnd chip 0 1n

* both references switched on over 100 ns, 1 us after the supply has risen, or never
vscale scale chip pwl(0 0 {t_late} 0 {t_late+100n} {present})
xreferences iref1 iref2 vcc chip scale references_scaled

xlna rfin rfout vcc chip iref1 iref2 en lna
ren en vcc 1k
rsource rfin chip 50
rload rfout chip 50

.option method=gear
.control
* steps of at most 2 ns, so that the solver meets the feeds' latches and the followers' turn-on with short
* steps; at 20 ns and at 5 ns it stalled there during power-ups with en tied high
* every npn13G2's collector and emitter, as in tran_pd
listing expand > netlist.lst
shell PYTHONPATH=$ROOT python3 -m raslna28.pdpost --saves netlist.lst saves.ngs
source saves.ngs
set late_waves = ( v(vcc) v(chip) v(iref1) v(iref2) )
set late_coils = ( i(l.xlna.xlc1.l1) i(l.xlna.xlc2.l1) )
set filetype=ascii

save $pd_nodes $late_waves $late_coils
tran 5n 5u 0 2n
write late.raw
destroy all

alterparam present=0
reset
save $pd_nodes $late_waves $late_coils
tran 10n 10u 0 2n
write absent.raw
.endc
.end
