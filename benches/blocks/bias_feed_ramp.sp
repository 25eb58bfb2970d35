bias feed block testbench, replica headroom during a supply ramp
.include spice/bias_feed.spice

.param t_ramp=100n

* supply and cascode-held collectors rise together, references are present from the start
vcc vcc 0 pwl(0 0 {t_ramp} {vdd})
vcin cin 0 pwl(0 0 {t_ramp} 1.3)
vcout cout 0 pwl(0 0 {t_ramp} 1.3)
bin 0 irefin i = 50u*((temper+273.15)/300.15)*(260/rsh_rppd)
rrefin irefin 0 1meg
crefin irefin 0 50f
bout 0 irefout i = 50u*((temper+273.15)/300.15)*(260/rsh_rppd)
rrefout irefout 0 1meg
crefout irefout 0 50f

* input stage
xin irefin rfin vcc 0 bias_feed
xqina cin rfin ein 0 npn13G2 Nx=5
xqinb cin rfin ein 0 npn13G2 Nx=5
lein ein ecoil 40p
rein ecoil 0 0.6

* output stage
xout irefout rfout vcc 0 bias_feed n=44 rb=5k rdeg=2203 cc=24p
xqout cout rfout 0 0 npn13G2 Nx=8

.control
save v(xin.rcol) v(xin.remit) v(xout.rcol) v(xout.remit) v(xin.fcol) v(xin.fe) v(xout.fcol) v(xout.fe)

* 100 ns, as in the amplifier testbenches
alterparam t_ramp=100n
reset
tran 5n 5u 0 10n
let replica_in = v(xin.rcol) - v(xin.remit)
let replica_out = v(xout.rcol) - v(xout.remit)
let follower_in = v(xin.fcol) - v(xin.fe)
let follower_out = v(xout.fcol) - v(xout.fe)
meas tran peak_in max replica_in
meas tran peak_out max replica_out
meas tran follower_peak_in max follower_in
meas tran follower_peak_out max follower_out
meas tran settled_in find replica_in at=4.99u
meas tran settled_out find replica_out at=4.99u
echo "replica_peak_in_100ns_v = $&peak_in"
echo "replica_peak_out_100ns_v = $&peak_out"
echo "follower_peak_in_100ns_v = $&follower_peak_in"
echo "follower_peak_out_100ns_v = $&follower_peak_out"
echo "replica_settled_in_100ns_v = $&settled_in"
echo "replica_settled_out_100ns_v = $&settled_out"
destroy all

* 10 us
alterparam t_ramp=10u
reset
tran 20n 15u 0 40n
let replica_in = v(xin.rcol) - v(xin.remit)
let replica_out = v(xout.rcol) - v(xout.remit)
let follower_in = v(xin.fcol) - v(xin.fe)
let follower_out = v(xout.fcol) - v(xout.fe)
meas tran peak_in max replica_in
meas tran peak_out max replica_out
meas tran follower_peak_in max follower_in
meas tran follower_peak_out max follower_out
meas tran settled_in find replica_in at=14.99u
meas tran settled_out find replica_out at=14.99u
echo "replica_peak_in_10us_v = $&peak_in"
echo "replica_peak_out_10us_v = $&peak_out"
echo "follower_peak_in_10us_v = $&follower_peak_in"
echo "follower_peak_out_10us_v = $&follower_peak_out"
echo "replica_settled_in_10us_v = $&settled_in"
echo "replica_settled_out_10us_v = $&settled_out"
.endc
.end
