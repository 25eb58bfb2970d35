bias feed block testbench, both stages from a supply ramp
.include spice/bias_feed.spice
.include spice/control.spice
.include benches/references.spice

* supply and cascode-held collectors
vcc vcc 0 pwl(0 0 100n {vdd})
vcin cin 0 pwl(0 0 100n 1.3)
vcout cout 0 pwl(0 0 100n 1.3)

* references, 10 % higher from 2.5 us to 4 us
vunit unit 0 1
vstep step 0 pwl(0 0 2.5u 0 2.505u 0.1 4u 0.1 4.005u 0)
* the generator's own supply current is sensed apart from the feeds'
vgenerator vcc vccgen 0
xreferences srcin srcout vccgen 0 unit step references_stepped
vrefin srcin irefin 0
vrefout srcout irefout 0

* control with en tied high, which runs the feeds' start-up as in lna_core
ren en vcc 1k
xcontrol en vcc 0 clamp bias busy_in busy_out off1 off2 on1 on2 head1 head2 control

* input stage
xin irefin rfin vcc 0 clamp bias off1 on1 busy_in bias_feed
xqina cin rfin ein 0 npn13G2 Nx=5
xqinb cin rfin ein 0 npn13G2 Nx=5
lein ein ecoil 40p
rein ecoil 0 0.6

* output stage, with the degeneration and the feed sizes of lna_core
xout irefout rfout vcc 0 clamp bias off2 on2 busy_out bias_feed n=54 rb=5k rdeg=5400 cc=24p rc=20k sense=2.5
xqout cout rfout eout 0 npn13G2 Nx=8
xreout eout 0 0 rppd w=5u l=0.715u

.control
save i(vcc) i(vgenerator) i(vcin) i(vcout) i(vrefin) i(vrefout) v(cin) v(cout) v(ein) v(eout) v(xin.fe) v(xout.fe)
+ v(xin.fcol) v(xin.rcol) v(xin.remit) v(xout.fcol) v(xout.rcol) v(xout.remit)
tran 10n 5.5u 0 20n

* settled figures just before the step
let icin = -i(vcin)
let icout = -i(vcout)
let supply = -i(vcc) - i(vgenerator) + i(vrefin) + i(vrefout)
meas tran ic_in find icin at=2.49u
meas tran ic_out find icout at=2.49u
meas tran ref_in find i(vrefin) at=2.49u
meas tran ref_out find i(vrefout) at=2.49u
meas tran feed_current find supply at=2.49u
let deviation_in = 100*(ic_in/(48*ref_in) - 1)
let deviation_out = 100*(ic_out/(54*ref_out) - 1)

* collector to emitter voltages
let vce_rf_in = v(cin) - v(ein)
let vce_follower_in = v(xin.fcol) - v(xin.fe)
let vce_replica_in = v(xin.rcol) - v(xin.remit)
let vce_rf_out = v(cout) - v(eout)
let vce_follower_out = v(xout.fcol) - v(xout.fe)
let vce_replica_out = v(xout.rcol) - v(xout.remit)
meas tran settled_rf_in find vce_rf_in at=2.49u
meas tran settled_follower_in find vce_follower_in at=2.49u
meas tran settled_replica_in find vce_replica_in at=2.49u
meas tran settled_rf_out find vce_rf_out at=2.49u
meas tran settled_follower_out find vce_follower_out at=2.49u
meas tran settled_replica_out find vce_replica_out at=2.49u
compose vces values $&settled_rf_in $&settled_follower_in $&settled_replica_in $&settled_rf_out $&settled_follower_out $&settled_replica_out
let vce_max = vecmax(vces)
meas tran peak_follower_in max vce_follower_in
meas tran peak_replica_in max vce_replica_in
meas tran peak_follower_out max vce_follower_out
meas tran peak_replica_out max vce_replica_out
meas tran peak_rf_in max vce_rf_in
meas tran peak_rf_out max vce_rf_out
compose peaks values $&peak_follower_in $&peak_replica_in $&peak_follower_out $&peak_replica_out $&peak_rf_in $&peak_rf_out
let vce_peak = vecmax(peaks)

* overshoot of fe after the step and after its return
meas tran in_a find v(xin.fe) at=2.49u
meas tran in_b find v(xin.fe) at=3.99u
meas tran in_c find v(xin.fe) at=5.49u
meas tran in_peak max v(xin.fe) from=2.5u to=4u
meas tran in_trough min v(xin.fe) from=4u to=5.5u
meas tran out_a find v(xout.fe) at=2.49u
meas tran out_b find v(xout.fe) at=3.99u
meas tran out_c find v(xout.fe) at=5.49u
meas tran out_peak max v(xout.fe) from=2.5u to=4u
meas tran out_trough min v(xout.fe) from=4u to=5.5u
let rise_in = 100*(in_peak - in_b)/(in_b - in_a)
let return_in = 100*(in_trough - in_c)/(in_c - in_b)
let rise_out = 100*(out_peak - out_b)/(out_b - out_a)
let return_out = 100*(out_trough - out_c)/(out_c - out_b)
compose overshoots values $&rise_in $&return_in
let overshoot_in = vecmax(overshoots)
compose overshoots values $&rise_out $&return_out
let overshoot_out = vecmax(overshoots)

* settling of both stage currents to 1 % from the start of the ramp
let offset_in = abs(icin/ic_in - 1)
let offset_out = abs(icout/ic_out - 1)
meas tran settle_in when offset_in=0.01 cross=last from=0 to=2.49u
meas tran settle_out when offset_out=0.01 cross=last from=0 to=2.49u

* figures
let ic_in_ma = 1e3*ic_in
let ic_out_ma = 1e3*ic_out
let iref_in_ua = 1e6*ref_in
let iref_out_ua = 1e6*ref_out
let feed_current_ua = 1e6*feed_current
let settle_in_us = 1e6*settle_in
let settle_out_us = 1e6*settle_out
echo "iref_in_ua = $&iref_in_ua"
echo "ic_in_ma = $&ic_in_ma"
echo "deviation_in_pct = $&deviation_in"
echo "iref_out_ua = $&iref_out_ua"
echo "ic_out_ma = $&ic_out_ma"
echo "deviation_out_pct = $&deviation_out"
echo "feed_current_ua = $&feed_current_ua"
echo "vce_max_v = $&vce_max"
echo "vce_peak_v = $&vce_peak"
echo "overshoot_in_pct = $&overshoot_in"
echo "overshoot_out_pct = $&overshoot_out"
echo "settle_in_us = $&settle_in_us"
echo "settle_out_us = $&settle_out_us"
.endc
.end
