bias feed power-up with the references rising with the supply
.include spice/bias_feed.spice
.include spice/control.spice
.include benches/references.spice

vcc vcc 0 pwl(0 0 100n {vdd})
vcin cin 0 pwl(0 0 100n 1.3)
vcout cout 0 pwl(0 0 100n 1.3)

* references from the same supply, rising with it
xreferences irefin irefout vcc 0 references

* control with en tied high, which runs the feeds' start-up as in lna_core
ren en vcc 1k
xcontrol en vcc 0 clamp bias busy_in busy_out off1 off2 on1 on2 head1 head2 control

xin irefin rfin vcc 0 clamp bias off1 on1 busy_in bias_feed
xqina cin rfin ein 0 npn13G2 Nx=5
xqinb cin rfin ein 0 npn13G2 Nx=5
lein ein ecoil 40p
rein ecoil 0 0.6

xout irefout rfout vcc 0 clamp bias off2 on2 busy_out bias_feed n=54 rb=5k rdeg=5400 cc=24p rc=20k sense=2.5
xqout cout rfout eout 0 npn13G2 Nx=8
xreout eout 0 0 rppd w=5u l=0.715u

.control
save i(vcin) i(vcout) v(cin) v(cout) v(ein) v(eout) v(xin.fe) v(xout.fe)
+ v(xin.fcol) v(xin.rcol) v(xin.remit) v(xout.fcol) v(xout.rcol) v(xout.remit)
tran 10n 6u 0 20n

let icin = -i(vcin)
let icout = -i(vcout)
meas tran ic_in find icin at=5.99u
meas tran ic_out find icout at=5.99u
let offset_in = abs(icin/ic_in - 1)
let offset_out = abs(icout/ic_out - 1)
meas tran settle_in when offset_in=0.01 cross=last from=0 to=5.99u
meas tran settle_out when offset_out=0.01 cross=last from=0 to=5.99u

* largest collector to emitter voltage during power-up
let vce_follower_in = v(xin.fcol) - v(xin.fe)
let vce_replica_in = v(xin.rcol) - v(xin.remit)
let vce_follower_out = v(xout.fcol) - v(xout.fe)
let vce_replica_out = v(xout.rcol) - v(xout.remit)
let vce_rf_in = v(cin) - v(ein)
let vce_rf_out = v(cout) - v(eout)
meas tran peak_follower_in max vce_follower_in
meas tran peak_replica_in max vce_replica_in
meas tran peak_follower_out max vce_follower_out
meas tran peak_replica_out max vce_replica_out
meas tran peak_rf_in max vce_rf_in
meas tran peak_rf_out max vce_rf_out
compose peaks values $&peak_follower_in $&peak_replica_in $&peak_follower_out $&peak_replica_out $&peak_rf_in $&peak_rf_out
let vce_peak = vecmax(peaks)

let settle_in_us = 1e6*settle_in
let settle_out_us = 1e6*settle_out
echo "settle_in_us = $&settle_in_us"
echo "settle_out_us = $&settle_out_us"
echo "vce_peak_v = $&vce_peak"
.endc
.end
