bias feed block testbench, replica headroom during a supply ramp
.include spice/bias_feed.spice
.include spice/control.spice
.include benches/references.spice

.param t_ramp=100n

* supply and cascode-held collectors rise together, and the references follow the supply from the start
vcc vcc 0 pwl(0 0 {t_ramp} {vdd})
vcin cin 0 pwl(0 0 {t_ramp} 1.3)
vcout cout 0 pwl(0 0 {t_ramp} 1.3)
xreferences irefin irefout vcc 0 references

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
save v(vcc) v(xin.rcol) v(xin.remit) v(xout.rcol) v(xout.remit)

* 100 ns ramp, as in the amplifier testbenches
alterparam t_ramp=100n
reset
tran 5n 5u 0 10n
let replica_in = v(xin.rcol) - v(xin.remit)
let replica_out = v(xout.rcol) - v(xout.remit)
meas tran peak_in max replica_in
meas tran peak_out max replica_out
* at the hot corners the replica never reaches 1.5 V, and the crossing has no time to report
if peak_in > 1.5
  meas tran above_until when replica_in=1.5 fall=last
  meas tran supply_then find v(vcc) at=above_until
else
  let above_until = 0
  let supply_then = 0
end
meas tran settled_in find replica_in at=4.99u
meas tran settled_out find replica_out at=4.99u
let above_until_us = 1e6*above_until
echo "replica_peak_in_100ns_v = $&peak_in"
echo "replica_peak_out_100ns_v = $&peak_out"
echo "above_1v5_until_100ns_us = $&above_until_us"
echo "supply_at_1v5_100ns_v = $&supply_then"
echo "replica_settled_in_100ns_v = $&settled_in"
echo "replica_settled_out_100ns_v = $&settled_out"
destroy all

* 10 us ramp
alterparam t_ramp=10u
reset
tran 20n 15u 0 40n
let replica_in = v(xin.rcol) - v(xin.remit)
let replica_out = v(xout.rcol) - v(xout.remit)
meas tran peak_in max replica_in
meas tran peak_out max replica_out
* at the hot corners the replica never reaches 1.5 V, and the crossing has no time to report
if peak_in > 1.5
  meas tran above_until when replica_in=1.5 fall=last
  meas tran supply_then find v(vcc) at=above_until
else
  let above_until = 0
  let supply_then = 0
end
meas tran settled_in find replica_in at=14.99u
meas tran settled_out find replica_out at=14.99u
let above_until_us = 1e6*above_until
echo "replica_peak_in_10us_v = $&peak_in"
echo "replica_peak_out_10us_v = $&peak_out"
echo "above_1v5_until_10us_us = $&above_until_us"
echo "supply_at_1v5_10us_v = $&supply_then"
echo "replica_settled_in_10us_v = $&settled_in"
echo "replica_settled_out_10us_v = $&settled_out"
.endc
.end
